module spef_pair (b,
    b_n,
    a,
    a_n,
    y,
    y_n);
 input b;
 input b_n;
 input [0:0] a;
 input [0:0] a_n;
 output y;
 output y_n;

 wire x;
 wire x_n;

 drxor2p_1 xa (.A(\a[0] ),
    .A_N(a_n[0]),
    .B(b),
    .B_N(b_n),
    .Y(x),
    .Y_N(x_n));
 drbufn_1 ba (.A(x),
    .A_N(x_n),
    .Y(y),
    .Y_N(y_n));
endmodule
