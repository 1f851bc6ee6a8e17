//======================================================================
// small.v    two buffer stages and a capture inverter
//======================================================================

module egal_pe (a, a_n, z, PC0, PC1);

    input  a, a_n;
    output z;
    input  PC0, PC1;

    wire p, p_n, q, q_n;

    egal_buf     x_one (.Y(p), .Y_N(p_n), .A(a), .A_N(a_n), .PC(PC0));
    egal_buf     x_two (.Y(q), .Y_N(q_n), .A(p), .A_N(p_n), .PC(PC1));
    sg13g2_inv_1 x_cap (.Y(z), .A(q));

endmodule
