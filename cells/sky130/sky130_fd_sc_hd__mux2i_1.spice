* sky130_fd_sc_hd__mux2i_1: own netlist, a select inverter driving S_N and an inverting mux stage
* each data input has a p stack and an n stack, with the select device next to the rail
* device sizes in um under .option scale=1e-6, as the kit's cell netlists

.subckt sky130_fd_sc_hd__mux2i_1__inv S S_N VGND VNB VPB VPWR
xp S_N S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
xn S_N S VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends

.subckt sky130_fd_sc_hd__mux2i_1__mux A0 A1 S S_N Y VGND VNB VPB VPWR
xps VPWR S sp0 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
xpa0 sp0 A0 Y VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
xnsn sn0 S_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xna0 sn0 A0 Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xpsn sp1 S_N VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
xpa1 Y A1 sp1 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
xns VGND S sn1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xna1 Y A1 sn1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends

.subckt sky130_fd_sc_hd__mux2i_1 A0 A1 S VGND VNB VPB VPWR Y
xinv S S_N VGND VNB VPB VPWR sky130_fd_sc_hd__mux2i_1__inv
xmux A0 A1 S S_N Y VGND VNB VPB VPWR sky130_fd_sc_hd__mux2i_1__mux
.ends
