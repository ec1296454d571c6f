* upper case keywords, continuation lines, inline comments and kit-style numbers

.option scale=1e-6

.SUBCKT inv_stage A Y VGND VNB VPB VPWR
XP Y A VPWR VPB SKY130_FD_PR__PFET_01V8_HVT W=1e+06u L=150000U $ kit style
XN Y A VGND VNB sky130_fd_pr__nfet_01v8
+ w = 0.65 l=0.15
+ nf=2 mult=1 $ extra parameters
.ENDS inv_stage

* the top subcircuit
.Subckt syntax_inv A VGND VNB
+ VPB VPWR Y
Xinv A Y VGND VNB VPB VPWR inv_stage
.Ends
.end
