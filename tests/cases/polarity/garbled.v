module pipe2 (clk,
    d,
    d_n,
    q,
    q_n,
    se,
    si,
    si_n);
 input clk;
 input [1:0] d;
 input [1:0] d_n;
 output q;
 output q_n;
 input se;
 input si;
 input si_n;

 wire clknet_0_clk;
 wire net1;
 wire qa;
 wire qa_n;
 wire qb;
 wire qb_n;
 wire w;
 wire w_n;
 wire x;
 wire x_n;
 wire y;
 wire y_n;
 wire z;
 wire z_n;

 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_TAPCELL_ROW_0_0 ();
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_TAPCELL_ROW_1_1 ();
 sky130_fd_sc_hd__clkbuf_4 clkbuf_0_clk (.A(clk),
    .X(clknet_0_clk));
 sky130_fd_sc_hd__buf_2 input1 (.A(se),
    .X(net1));
 sky130_fd_sc_hd__decap_4 FILLER_0_0 ();
 drbufp_1 bp (.A(y),
    .A_N(y_n),
    .Y(z),
    .Y_N(z_n));
 drbufp_1 bq (.A(qb_n),
    .A_N(qb),
    .Y(w),
    .Y_N(w_n));
 drsdfp_1 ra (.CLK(clknet_0_clk),
