* drbufp_1, a small netlist in the extracted style for the wiring tests
.subckt drbufp_1 A A_N VGND VNB VPB VPWR Y Y_N
X0 VPWR A_N Y VPB sky130_fd_pr__pfet_01v8 ad=0.1764 pd=1.26 as=0.3318 ps=2.47 w=0.84 l=0.15
X1 Y_N A VGND VNB sky130_fd_pr__nfet_01v8
+ ad=0.2054 pd=1.83 as=0.1092 ps=0.94 w=0.52 l=0.15
Cw0 A A_N 0.2f
Cw1 A VNB 1e-15
Cw2 VGND A
+ 3e-16
Cw3 A_N VNB 1.2fF
Cw4 Y VGND 2e-16
Cw5 Y_N VGND 1.5e-16
Cw6 Y Y_N 1e-16
Cw7 VGND VNB 2.6e-16
.ends drbufp_1
