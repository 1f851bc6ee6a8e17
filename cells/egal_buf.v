//======================================================================
// egal_buf.v    behavioural model, latch-based on PC
//======================================================================

`timescale 1ns/10ps
`celldefine

module egal_buf (Y, Y_N, A, A_N, PC);

    output Y, Y_N;
    input  A, A_N, PC;

    reg    state;

    // latch, open while PC is low
    // A pair that is not complementary (null or miswired) gives x, because
    // in silicon both halves of the network would conduct and short PC to
    // ground. An unknown PC also gives x.
    always @*
        if (PC === 1'b0)
            state = (A ^ A_N) === 1'b1 ? A : 1'bx;
        else if (PC !== 1'b1)
            state = 1'bx;

    // outputs
    assign Y   = PC &  state;
    assign Y_N = PC & ~state;

endmodule

`endcelldefine
