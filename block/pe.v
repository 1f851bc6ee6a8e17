//======================================================================
// pe.v    two-bit Montgomery processing element
//======================================================================

// Bit-slice j forms s_j + 2 (c_h_j + c_f_j) = a_j b + q m_j + s_in_j + c_in_j.
// Every cell takes its inputs from the phase before its own, so the block
// inputs belong to phase 3 of the period before and all outputs come out on
// PC3, ready for the PC0 stage of the next element.

module egal_pe (
    a0,     a0_n,     a1,     a1_n,
    b,      b_n,      q,      q_n,
    m0,     m0_n,     m1,     m1_n,
    s_in0,  s_in0_n,  s_in1,  s_in1_n,
    c_in0,  c_in0_n,  c_in1,  c_in1_n,
    s0,     s0_n,     s1,     s1_n,
    c_h0,   c_h0_n,   c_h1,   c_h1_n,
    c_f0,   c_f0_n,   c_f1,   c_f1_n,
    s0_q,   s1_q,     c_h0_q, c_h1_q,   c_f0_q, c_f1_q,
    PC0,    PC1,      PC2,    PC3
);

    input  a0,     a0_n,     a1,     a1_n;
    input  b,      b_n,      q,      q_n;
    input  m0,     m0_n,     m1,     m1_n;
    input  s_in0,  s_in0_n,  s_in1,  s_in1_n;
    input  c_in0,  c_in0_n,  c_in1,  c_in1_n;
    output s0,     s0_n,     s1,     s1_n;
    output c_h0,   c_h0_n,   c_h1,   c_h1_n;
    output c_f0,   c_f0_n,   c_f1,   c_f1_n;
    output s0_q,   s1_q,     c_h0_q, c_h1_q,   c_f0_q, c_f1_q;
    input  PC0,    PC1,      PC2,    PC3;

    wire p0,      p0_n,      p1,      p1_n;
    wire g0,      g0_n,      g1,      g1_n;
    wire s_in0_d, s_in0_d_n, s_in1_d, s_in1_d_n;
    wire c_in0_d, c_in0_d_n, c_in1_d, c_in1_d_n;
    wire k0_e,    k0_e_n,    k1_e,    k1_e_n;
    wire hs0,     hs0_n,     hs1,     hs1_n;
    wire t0,      t0_n,      t1,      t1_n;
    wire k0,      k0_n,      k1,      k1_n;
    wire c_h0_e,  c_h0_e_n,  c_h1_e,  c_h1_e_n;
    wire s0_e,    s0_e_n,    s1_e,    s1_e_n;
    wire u0,      u0_n,      u1,      u1_n;
    wire k0_d,    k0_d_n,    k1_d,    k1_d_n;
    wire c_h0_d,  c_h0_d_n,  c_h1_d,  c_h1_d_n;

    //------------------------------------------------------------------
    // PC0: products, carry-in generate, inputs carried
    //------------------------------------------------------------------

    egal_and2 x_p0 (.Y(p0), .Y_N(p0_n), .A(a0), .A_N(a0_n), .B(b), .B_N(b_n), .PC(PC0));
    egal_and2 x_p1 (.Y(p1), .Y_N(p1_n), .A(a1), .A_N(a1_n), .B(b), .B_N(b_n), .PC(PC0));
    egal_and2 x_g0 (.Y(g0), .Y_N(g0_n), .A(m0), .A_N(m0_n), .B(q), .B_N(q_n), .PC(PC0));
    egal_and2 x_g1 (.Y(g1), .Y_N(g1_n), .A(m1), .A_N(m1_n), .B(q), .B_N(q_n), .PC(PC0));

    egal_buf x_s_in0_d (.Y(s_in0_d), .Y_N(s_in0_d_n), .A(s_in0), .A_N(s_in0_n), .PC(PC0));
    egal_buf x_s_in1_d (.Y(s_in1_d), .Y_N(s_in1_d_n), .A(s_in1), .A_N(s_in1_n), .PC(PC0));
    egal_buf x_c_in0_d (.Y(c_in0_d), .Y_N(c_in0_d_n), .A(c_in0), .A_N(c_in0_n), .PC(PC0));
    egal_buf x_c_in1_d (.Y(c_in1_d), .Y_N(c_in1_d_n), .A(c_in1), .A_N(c_in1_n), .PC(PC0));

    // The generate term k = g c_in = q m c_in is taken from the Y_N of an
    // egal_nand3, whose outputs are therefore swapped.
    egal_nand3 x_k0_e (.Y(k0_e_n), .Y_N(k0_e), .A(q), .A_N(q_n), .B(m0), .B_N(m0_n),
                       .C(c_in0), .C_N(c_in0_n), .PC(PC0));
    egal_nand3 x_k1_e (.Y(k1_e_n), .Y_N(k1_e), .A(q), .A_N(q_n), .B(m1), .B_N(m1_n),
                       .C(c_in1), .C_N(c_in1_n), .PC(PC0));

    //------------------------------------------------------------------
    // PC1: half adder, propagate of the carry-in, generate carried
    //------------------------------------------------------------------

    egal_xor2 x_hs0    (.Y(hs0),    .Y_N(hs0_n),    .A(p0), .A_N(p0_n), .B(s_in0_d), .B_N(s_in0_d_n), .PC(PC1));
    egal_xor2 x_hs1    (.Y(hs1),    .Y_N(hs1_n),    .A(p1), .A_N(p1_n), .B(s_in1_d), .B_N(s_in1_d_n), .PC(PC1));
    egal_and2 x_c_h0_e (.Y(c_h0_e), .Y_N(c_h0_e_n), .A(p0), .A_N(p0_n), .B(s_in0_d), .B_N(s_in0_d_n), .PC(PC1));
    egal_and2 x_c_h1_e (.Y(c_h1_e), .Y_N(c_h1_e_n), .A(p1), .A_N(p1_n), .B(s_in1_d), .B_N(s_in1_d_n), .PC(PC1));

    egal_xor2 x_t0 (.Y(t0), .Y_N(t0_n), .A(g0), .A_N(g0_n), .B(c_in0_d), .B_N(c_in0_d_n), .PC(PC1));
    egal_xor2 x_t1 (.Y(t1), .Y_N(t1_n), .A(g1), .A_N(g1_n), .B(c_in1_d), .B_N(c_in1_d_n), .PC(PC1));

    egal_buf x_k0 (.Y(k0), .Y_N(k0_n), .A(k0_e), .A_N(k0_e_n), .PC(PC1));
    egal_buf x_k1 (.Y(k1), .Y_N(k1_n), .A(k1_e), .A_N(k1_e_n), .PC(PC1));

    //------------------------------------------------------------------
    // PC2: sum, carry term of the half-adder sum
    //------------------------------------------------------------------

    egal_xor2 x_s0_e (.Y(s0_e), .Y_N(s0_e_n), .A(hs0), .A_N(hs0_n), .B(t0), .B_N(t0_n), .PC(PC2));
    egal_xor2 x_s1_e (.Y(s1_e), .Y_N(s1_e_n), .A(hs1), .A_N(hs1_n), .B(t1), .B_N(t1_n), .PC(PC2));
    egal_and2 x_u0   (.Y(u0),   .Y_N(u0_n),   .A(hs0), .A_N(hs0_n), .B(t0), .B_N(t0_n), .PC(PC2));
    egal_and2 x_u1   (.Y(u1),   .Y_N(u1_n),   .A(hs1), .A_N(hs1_n), .B(t1), .B_N(t1_n), .PC(PC2));

    egal_buf x_k0_d   (.Y(k0_d),   .Y_N(k0_d_n),   .A(k0),     .A_N(k0_n),     .PC(PC2));
    egal_buf x_k1_d   (.Y(k1_d),   .Y_N(k1_d_n),   .A(k1),     .A_N(k1_n),     .PC(PC2));
    egal_buf x_c_h0_d (.Y(c_h0_d), .Y_N(c_h0_d_n), .A(c_h0_e), .A_N(c_h0_e_n), .PC(PC2));
    egal_buf x_c_h1_d (.Y(c_h1_d), .Y_N(c_h1_d_n), .A(c_h1_e), .A_N(c_h1_e_n), .PC(PC2));

    //------------------------------------------------------------------
    // PC3: full-adder carry, outputs aligned
    //------------------------------------------------------------------

    // u and k are never high together, so an or2 gives the majority
    egal_or2 x_c_f0 (.Y(c_f0), .Y_N(c_f0_n), .A(u0), .A_N(u0_n), .B(k0_d), .B_N(k0_d_n), .PC(PC3));
    egal_or2 x_c_f1 (.Y(c_f1), .Y_N(c_f1_n), .A(u1), .A_N(u1_n), .B(k1_d), .B_N(k1_d_n), .PC(PC3));

    egal_buf x_s0   (.Y(s0),   .Y_N(s0_n),   .A(s0_e),   .A_N(s0_e_n),   .PC(PC3));
    egal_buf x_s1   (.Y(s1),   .Y_N(s1_n),   .A(s1_e),   .A_N(s1_e_n),   .PC(PC3));
    egal_buf x_c_h0 (.Y(c_h0), .Y_N(c_h0_n), .A(c_h0_d), .A_N(c_h0_d_n), .PC(PC3));
    egal_buf x_c_h1 (.Y(c_h1), .Y_N(c_h1_n), .A(c_h1_d), .A_N(c_h1_d_n), .PC(PC3));

    //------------------------------------------------------------------
    // Capture into the static domain
    //------------------------------------------------------------------

    // One inverter on each rail, so Y and Y_N carry equal loads. The NAND
    // pair is a set-reset latch that holds while both rails are low.
    wire s0_set_n, s0_reset_n, s0_q_n;
    wire s1_set_n, s1_reset_n, s1_q_n;
    wire c_h0_set_n, c_h0_reset_n, c_h0_q_n;
    wire c_h1_set_n, c_h1_reset_n, c_h1_q_n;
    wire c_f0_set_n, c_f0_reset_n, c_f0_q_n;
    wire c_f1_set_n, c_f1_reset_n, c_f1_q_n;

    sg13g2_inv_1   x_s0_set   (.Y(s0_set_n),   .A(s0));
    sg13g2_inv_1   x_s0_reset (.Y(s0_reset_n), .A(s0_n));
    sg13g2_nand2_1 x_s0_q     (.Y(s0_q),       .A(s0_set_n),   .B(s0_q_n));
    sg13g2_nand2_1 x_s0_q_n   (.Y(s0_q_n),     .A(s0_reset_n), .B(s0_q));

    sg13g2_inv_1   x_s1_set   (.Y(s1_set_n),   .A(s1));
    sg13g2_inv_1   x_s1_reset (.Y(s1_reset_n), .A(s1_n));
    sg13g2_nand2_1 x_s1_q     (.Y(s1_q),       .A(s1_set_n),   .B(s1_q_n));
    sg13g2_nand2_1 x_s1_q_n   (.Y(s1_q_n),     .A(s1_reset_n), .B(s1_q));

    sg13g2_inv_1   x_c_h0_set   (.Y(c_h0_set_n),   .A(c_h0));
    sg13g2_inv_1   x_c_h0_reset (.Y(c_h0_reset_n), .A(c_h0_n));
    sg13g2_nand2_1 x_c_h0_q     (.Y(c_h0_q),       .A(c_h0_set_n),   .B(c_h0_q_n));
    sg13g2_nand2_1 x_c_h0_q_n   (.Y(c_h0_q_n),     .A(c_h0_reset_n), .B(c_h0_q));

    sg13g2_inv_1   x_c_h1_set   (.Y(c_h1_set_n),   .A(c_h1));
    sg13g2_inv_1   x_c_h1_reset (.Y(c_h1_reset_n), .A(c_h1_n));
    sg13g2_nand2_1 x_c_h1_q     (.Y(c_h1_q),       .A(c_h1_set_n),   .B(c_h1_q_n));
    sg13g2_nand2_1 x_c_h1_q_n   (.Y(c_h1_q_n),     .A(c_h1_reset_n), .B(c_h1_q));

    sg13g2_inv_1   x_c_f0_set   (.Y(c_f0_set_n),   .A(c_f0));
    sg13g2_inv_1   x_c_f0_reset (.Y(c_f0_reset_n), .A(c_f0_n));
    sg13g2_nand2_1 x_c_f0_q     (.Y(c_f0_q),       .A(c_f0_set_n),   .B(c_f0_q_n));
    sg13g2_nand2_1 x_c_f0_q_n   (.Y(c_f0_q_n),     .A(c_f0_reset_n), .B(c_f0_q));

    sg13g2_inv_1   x_c_f1_set   (.Y(c_f1_set_n),   .A(c_f1));
    sg13g2_inv_1   x_c_f1_reset (.Y(c_f1_reset_n), .A(c_f1_n));
    sg13g2_nand2_1 x_c_f1_q     (.Y(c_f1_q),       .A(c_f1_set_n),   .B(c_f1_q_n));
    sg13g2_nand2_1 x_c_f1_q_n   (.Y(c_f1_q_n),     .A(c_f1_reset_n), .B(c_f1_q));

endmodule
