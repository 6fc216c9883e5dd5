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
    .D(\d[0] ),
    .D_N(d_n[0]),
    .Q(qa),
    .Q_N(qa_n),
    .SE(net1),
    .SI(si),
    .SI_N(si_n));
 drsdfp_1 rb (.CLK(clknet_0_clk),
    .D(d[1]),
    .D_N(d_n[1]),
    .Q(qb),
    .Q_N(qb_n),
    .SE(net1),
    .SI(qa),
    .SI_N(qa_n));
 drsdfp_1 ro (.CLK(clknet_0_clk),
    .D(z),
    .D_N(z_n),
    .Q(q),
    .Q_N(q_n),
    .SE(net1),
    .SI(qb),
    .SI_N(qb_n));
 drxor2n_1 xn (.A(x),
    .A_N(x_n),
    .B(w),
    .B_N(w_n),
    .Y(y),
    .Y_N(y_n));
 drxor2p_1 xp (.A(qa),
    .A_N(qa_n),
    .B(qb),
    .B_N(qb_n),
    .Y(x),
    .Y_N(x_n));
endmodule
