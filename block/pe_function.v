//======================================================================
// pe_function.v    processing element's function, single-rail
//======================================================================

// The function of block/pe.v for synthesis with the kit's static cells:
// bit-slice j forms s_j + 2 (c_h_j + c_f_j) = a_j b + q m_j + s_in_j + c_in_j,
// with the half adder and full adder of block/pe_model.tcl.

module egal_pe_kit (
    input  a0, a1, b, q, m0, m1, s_in0, s_in1, c_in0, c_in1,
    output s0, c_h0, c_f0, s1, c_h1, c_f1
);

    // half adder of a b and s_in
    wire p0  = a0 & b;
    wire p1  = a1 & b;
    wire hs0 = p0 ^ s_in0;
    wire hs1 = p1 ^ s_in1;
    assign c_h0 = p0 & s_in0;
    assign c_h1 = p1 & s_in1;

    // full adder of the half-adder sum, q m and c_in
    wire g0 = q & m0;
    wire g1 = q & m1;
    assign s0   = hs0 ^ g0 ^ c_in0;
    assign s1   = hs1 ^ g1 ^ c_in1;
    assign c_f0 = (hs0 & g0) | (hs0 & c_in0) | (g0 & c_in0);
    assign c_f1 = (hs1 & g1) | (hs1 & c_in1) | (g1 & c_in1);

endmodule
