* sky130_fd_sc_hd__a22oi_1: own netlist, one and-or-invert stage
* the n stacks have A2 and B2 next to ground, the p network has A1 and A2 next to the supply
* device sizes in um under .option scale=1e-6, as the kit's cell netlists

.subckt sky130_fd_sc_hd__a22oi_1__aoi A1 A2 B1 B2 Y VGND VNB VPB VPWR
xpa1 VPWR A1 sp VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
xpa2 sp A2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
xpb1 sp B1 Y VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
xpb2 Y B2 sp VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
xna1 Y A1 sna VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xna2 sna A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xnb1 snb B1 Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xnb2 VGND B2 snb VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends

.subckt sky130_fd_sc_hd__a22oi_1 A1 A2 B1 B2 VGND VNB VPB VPWR Y
xaoi A1 A2 B1 B2 Y VGND VNB VPB VPWR sky130_fd_sc_hd__a22oi_1__aoi
.ends
