* sky130_fd_sc_hd__nand2_1: own netlist, one nand stage with B next to ground
* device sizes in um under .option scale=1e-6, as the kit's cell netlists

.subckt sky130_fd_sc_hd__nand2_1__nand A B Y VGND VNB VPB VPWR
xpa Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
xpb VPWR B Y VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
xna Y A sn VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xnb sn B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends

.subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y
xnand A B Y VGND VNB VPB VPWR sky130_fd_sc_hd__nand2_1__nand
.ends
