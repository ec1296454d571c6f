* a stack node that reaches a single drain, and a pin that reaches nothing

.subckt bad A B VGND VNB VPB VPWR Y
xpa Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
xpb VPWR B Y VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
xna Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xnb sn B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends

.subckt unused A B VGND VNB VPB VPWR Y
xp Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
xn Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
