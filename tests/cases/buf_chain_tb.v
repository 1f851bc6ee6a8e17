//======================================================================
// buf_chain_tb.v    three buffers on phases 0, 1 and 2
//======================================================================

`timescale 1ns/10ps

module buf_chain_tb;

    `include "check.vh"

    // words sent, first word in bit 0
    localparam       WORDS    = 5;
    localparam [4:0] SEQUENCE = 5'b11001;

    // Each 40 ns period has four 10 ns parts (idle, evaluate, hold, recover).
    // PC is a straight level, high through evaluate and hold, and each phase
    // lags the one before by a part.
    reg  [1:0] part = 2'd0;
    wire       pc0  = (part == 2'd1) || (part == 2'd2);
    wire       pc1  = (part == 2'd2) || (part == 2'd3);
    wire       pc2  = (part == 2'd3) || (part == 2'd0);

    always #10 part = part + 2'd1;

    // chain
    reg  a, a_n;
    wire y0, y0_n, y1, y1_n, y2, y2_n;

    egal_buf stage0 (y0, y0_n, a,  a_n,  pc0);
    egal_buf stage1 (y1, y1_n, y0, y0_n, pc1);
    egal_buf stage2 (y2, y2_n, y1, y1_n, pc2);

    // driver, legal from the idle of stage 0 and null from its hold
    integer word;

    initial begin
        a   = 1'b0;
        a_n = 1'b0;
        for (word = 0; word < WORDS; word = word + 1) begin
            a   =  SEQUENCE[word];
            a_n = !SEQUENCE[word];
            #20;
            a   = 1'b0;
            a_n = 1'b0;
            #20;
        end
    end

    // Word n is latched by stage 2 at 40n + 30 ns and sampled in the middle
    // of its hold, when the inputs of stage 2 are already null.
    integer sample;
    reg [8*32-1:0] label;

    initial begin
        #45;
        for (sample = 0; sample < WORDS; sample = sample + 1) begin
            $sformat(label, "stage2/word%0d", sample);
            check(label, {SEQUENCE[sample], !SEQUENCE[sample]}, {y2, y2_n});
            #40;
        end
        verdict;
    end

endmodule
