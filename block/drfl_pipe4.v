// drfl_pipe4: a 4-bit dual-rail flush logic stage between drsdfp_1 register pairs.
// Each bit is x = d xor k in a P gate, then y = x[i] xor x[i+1] in an N gate (a buffer for bit 3),
// then a P buffer into the output pair, so every path between pairs is P, N, P. The twelve pairs
// form one scan chain from si, si_n through the data, operand and output pairs to q[3], q_n[3].
module drfl_pipe4 (clk, se, si, si_n, d, d_n, k, k_n, q, q_n);
    input clk, se, si, si_n;
    input [3:0] d, d_n, k, k_n;
    output [3:0] q, q_n;

    wire qd0, qd0_n, qd1, qd1_n, qd2, qd2_n, qd3, qd3_n;
    wire qk0, qk0_n, qk1, qk1_n, qk2, qk2_n, qk3, qk3_n;
    wire x0, x0_n, x1, x1_n, x2, x2_n, x3, x3_n;
    wire y0, y0_n, y1, y1_n, y2, y2_n, y3, y3_n;
    wire z0, z0_n, z1, z1_n, z2, z2_n, z3, z3_n;

    // data pairs
    drsdfp_1 rd0 (.CLK(clk), .D(d[0]), .D_N(d_n[0]), .SE(se), .SI(si), .SI_N(si_n), .Q(qd0), .Q_N(qd0_n));
    drsdfp_1 rd1 (.CLK(clk), .D(d[1]), .D_N(d_n[1]), .SE(se), .SI(qd0), .SI_N(qd0_n), .Q(qd1), .Q_N(qd1_n));
    drsdfp_1 rd2 (.CLK(clk), .D(d[2]), .D_N(d_n[2]), .SE(se), .SI(qd1), .SI_N(qd1_n), .Q(qd2), .Q_N(qd2_n));
    drsdfp_1 rd3 (.CLK(clk), .D(d[3]), .D_N(d_n[3]), .SE(se), .SI(qd2), .SI_N(qd2_n), .Q(qd3), .Q_N(qd3_n));

    // operand pairs, standing in for the key
    drsdfp_1 rk0 (.CLK(clk), .D(k[0]), .D_N(k_n[0]), .SE(se), .SI(qd3), .SI_N(qd3_n), .Q(qk0), .Q_N(qk0_n));
    drsdfp_1 rk1 (.CLK(clk), .D(k[1]), .D_N(k_n[1]), .SE(se), .SI(qk0), .SI_N(qk0_n), .Q(qk1), .Q_N(qk1_n));
    drsdfp_1 rk2 (.CLK(clk), .D(k[2]), .D_N(k_n[2]), .SE(se), .SI(qk1), .SI_N(qk1_n), .Q(qk2), .Q_N(qk2_n));
    drsdfp_1 rk3 (.CLK(clk), .D(k[3]), .D_N(k_n[3]), .SE(se), .SI(qk2), .SI_N(qk2_n), .Q(qk3), .Q_N(qk3_n));

    // P: x = d xor k
    drxor2p_1 xp0 (.A(qd0), .A_N(qd0_n), .B(qk0), .B_N(qk0_n), .Y(x0), .Y_N(x0_n));
    drxor2p_1 xp1 (.A(qd1), .A_N(qd1_n), .B(qk1), .B_N(qk1_n), .Y(x1), .Y_N(x1_n));
    drxor2p_1 xp2 (.A(qd2), .A_N(qd2_n), .B(qk2), .B_N(qk2_n), .Y(x2), .Y_N(x2_n));
    drxor2p_1 xp3 (.A(qd3), .A_N(qd3_n), .B(qk3), .B_N(qk3_n), .Y(x3), .Y_N(x3_n));

    // N: y = x[i] xor x[i+1], and x[3] alone
    drxor2n_1 xn0 (.A(x0), .A_N(x0_n), .B(x1), .B_N(x1_n), .Y(y0), .Y_N(y0_n));
    drxor2n_1 xn1 (.A(x1), .A_N(x1_n), .B(x2), .B_N(x2_n), .Y(y1), .Y_N(y1_n));
    drxor2n_1 xn2 (.A(x2), .A_N(x2_n), .B(x3), .B_N(x3_n), .Y(y2), .Y_N(y2_n));
    drbufn_1 bn3 (.A(x3), .A_N(x3_n), .Y(y3), .Y_N(y3_n));

    // P: buffers into the output pairs
    drbufp_1 bp0 (.A(y0), .A_N(y0_n), .Y(z0), .Y_N(z0_n));
    drbufp_1 bp1 (.A(y1), .A_N(y1_n), .Y(z1), .Y_N(z1_n));
    drbufp_1 bp2 (.A(y2), .A_N(y2_n), .Y(z2), .Y_N(z2_n));
    drbufp_1 bp3 (.A(y3), .A_N(y3_n), .Y(z3), .Y_N(z3_n));

    // output pairs, ending the scan chain
    drsdfp_1 ro0 (.CLK(clk), .D(z0), .D_N(z0_n), .SE(se), .SI(qk3), .SI_N(qk3_n), .Q(q[0]), .Q_N(q_n[0]));
    drsdfp_1 ro1 (.CLK(clk), .D(z1), .D_N(z1_n), .SE(se), .SI(q[0]), .SI_N(q_n[0]), .Q(q[1]), .Q_N(q_n[1]));
    drsdfp_1 ro2 (.CLK(clk), .D(z2), .D_N(z2_n), .SE(se), .SI(q[1]), .SI_N(q_n[1]), .Q(q[2]), .Q_N(q_n[2]));
    drsdfp_1 ro3 (.CLK(clk), .D(z3), .D_N(z3_n), .SE(se), .SI(q[2]), .SI_N(q_n[2]), .Q(q[3]), .Q_N(q_n[3]));
endmodule
