* sky130_fd_sc_hd__inv_4 with xn2 widened by 5 nm

.subckt sky130_fd_sc_hd__inv_4__inv A Y VGND VNB VPB VPWR
xp0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
xp1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
xp2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
xp3 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
xn0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xn1 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xn2 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.655 l=0.15
xn3 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends

.subckt sky130_fd_sc_hd__inv_4 A VGND VNB VPB VPWR Y
xinv A Y VGND VNB VPB VPWR sky130_fd_sc_hd__inv_4__inv
.ends
