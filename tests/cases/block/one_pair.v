module one_pair ();
    drsdfp_1 r0 ();
endmodule
