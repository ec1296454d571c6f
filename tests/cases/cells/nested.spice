* a buffer whose single stage holds two inverter subcircuits

.subckt inv_stage A Y VGND VNB VPB VPWR
xp Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
xn Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends

.subckt buf_stage A X VGND VNB VPB VPWR
xi0 A mid VGND VNB VPB VPWR inv_stage
xi1 mid X VGND VNB VPB VPWR inv_stage
.ends

.subckt nested_buf A VGND VNB VPB VPWR X
xbuf A X VGND VNB VPB VPWR buf_stage
.ends
