* sky130_fd_sc_hd__einvp_1: own netlist, an enable inverter driving TE_N and a three-state
* inverter whose enable devices sit next to the rails
* device sizes in um under .option scale=1e-6, as the kit's cell netlists

.subckt sky130_fd_sc_hd__einvp_1__inv TE TE_N VGND VNB VPB VPWR
xp TE_N TE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xn TE_N TE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends

.subckt sky130_fd_sc_hd__einvp_1__driver A TE TE_N Z VGND VNB VPB VPWR
xpe VPWR TE_N sp VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
xpa sp A Z VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
xna sn A Z VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xne VGND TE sn VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends

.subckt sky130_fd_sc_hd__einvp_1 A TE VGND VNB VPB VPWR Z
xinv TE TE_N VGND VNB VPB VPWR sky130_fd_sc_hd__einvp_1__inv
xdriver A TE TE_N Z VGND VNB VPB VPWR sky130_fd_sc_hd__einvp_1__driver
.ends
