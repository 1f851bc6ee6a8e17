//======================================================================
// tiny.v    four buffer stages and a capture inverter
//======================================================================

module egal_pe (a, a_n, s, s_n, z, PC0, PC1, PC2, PC3);

    input  a, a_n;
    output s, s_n, z;
    input  PC0, PC1, PC2, PC3;

    wire p, p_n, q, q_n, r, r_n;

    egal_buf     x_p   (.Y(p), .Y_N(p_n), .A(a), .A_N(a_n), .PC(PC0));
    egal_buf     x_q   (.Y(q), .Y_N(q_n), .A(p), .A_N(p_n), .PC(PC1));
    egal_buf     x_r   (.Y(r), .Y_N(r_n), .A(q), .A_N(q_n), .PC(PC2));
    egal_buf     x_s   (.Y(s), .Y_N(s_n), .A(r), .A_N(r_n), .PC(PC3));
    sg13g2_inv_1 x_cap (.Y(z), .A(s));

endmodule
