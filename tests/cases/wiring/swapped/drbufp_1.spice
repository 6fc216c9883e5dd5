* drbufp_1 as in the folder above, with every rail pair and capacitor written the other way round
.subckt drbufp_1 A_N A VGND VNB VPB VPWR Y_N Y
X1 Y_N A VGND VNB sky130_fd_pr__nfet_01v8
+ ad=0.2054 pd=1.83 as=0.1092 ps=0.94 w=0.52 l=0.15
X0 VPWR A_N Y VPB sky130_fd_pr__pfet_01v8 ad=0.1764 pd=1.26 as=0.3318 ps=2.47 w=0.84 l=0.15
Cw7 VNB VGND 2.6e-16
Cw6 Y_N Y 1e-16
Cw5 VGND Y_N 1.5e-16
Cw4 VGND Y 2e-16
Cw3 VNB A_N 1.2fF
Cw2 A VGND 3e-16
Cw1 VNB A
+ 1e-15
Cw0 A_N A 0.2f
.ends drbufp_1
