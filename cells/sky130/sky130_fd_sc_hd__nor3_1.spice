* sky130_fd_sc_hd__nor3_1: own netlist, one nor stage with C next to the output in the p stack
* device sizes in um under .option scale=1e-6, as the kit's cell netlists

.subckt sky130_fd_sc_hd__nor3_1__nor A B C Y VGND VNB VPB VPWR
xpa pab A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
xpb pbc B pab VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
xpc Y C pbc VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
xna Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xnb VGND B Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xnc Y C VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends

.subckt sky130_fd_sc_hd__nor3_1 A B C VGND VNB VPB VPWR Y
xnor A B C Y VGND VNB VPB VPWR sky130_fd_sc_hd__nor3_1__nor
.ends
