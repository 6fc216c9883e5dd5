// Pin-access trial: four scan register pairs in one chain, their D rails from the XORs and buffers.
module access (clk, se, si, si_n, a, a_n, b, b_n, q, q_n);
    input clk, se, si, si_n, a, a_n, b, b_n;
    output q, q_n;

    wire q0, q0_n, q1, q1_n, q2, q2_n;
    wire d0, d0_n, d1, d1_n, d2, d2_n, d3, d3_n;

    // scan chain
    drsdfp_1 rd0 (.CLK(clk), .D(d0), .D_N(d0_n), .SE(se), .SI(si), .SI_N(si_n), .Q(q0), .Q_N(q0_n));
    drsdfp_1 rd1 (.CLK(clk), .D(d1), .D_N(d1_n), .SE(se), .SI(q0), .SI_N(q0_n), .Q(q1), .Q_N(q1_n));
    drsdfp_1 rd2 (.CLK(clk), .D(d2), .D_N(d2_n), .SE(se), .SI(q1), .SI_N(q1_n), .Q(q2), .Q_N(q2_n));
    drsdfp_1 rd3 (.CLK(clk), .D(d3), .D_N(d3_n), .SE(se), .SI(q2), .SI_N(q2_n), .Q(q), .Q_N(q_n));

    // data rails
    drxor2p_1 xp (.A(a), .A_N(a_n), .B(q), .B_N(q_n), .Y(d0), .Y_N(d0_n));
    drxor2n_1 xn (.A(q0), .A_N(q0_n), .B(b), .B_N(b_n), .Y(d1), .Y_N(d1_n));
    drbufp_1 bp (.A(q1), .A_N(q1_n), .Y(d2), .Y_N(d2_n));
    drbufn_1 bn (.A(q2), .A_N(q2_n), .Y(d3), .Y_N(d3_n));
endmodule
