* drsdfp_1, a small netlist in the extracted style for the wiring tests (sen matches no pairing rule)
.subckt drsdfp_1 CLK D D_N SE SI SI_N VGND VNB VPB VPWR Q Q_N
X0 m2_a m1_a VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 m2_b m1_b VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X2 sen SE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Cw0 D VGND 0.5f
Cw1 D_N VGND 0.5f
Cw2 m1_a VGND 0.4f
Cw3 m1_b VGND 0.5f
Cw4 CLK m2_a 0.1f
Cw5 CLK m2_b 0.1f
Cw6 SE sen 0.3f
.ends drsdfp_1
