// block bench structure case
module egal_pe (s0, s0_n, s0_q, PC3);
    egal_buf x_s0 (.Y(s0), .Y_N(s0_n), .A(s0_e), .A_N(s0_e_n), .PC(PC3));
    sg13g2_inv_1 x_s0_set (.Y(s0_set_n), .A(s0));
    sg13g2_nand2_1 x_s0_q (.Y(s0_q), .A(s0_set_n), .B(s0_q_n));
endmodule
