//======================================================================
// nand3_truth_tb.v    truth table of egal_nand3
//======================================================================

`timescale 1ns/10ps

module nand3_truth_tb;

    `include "check.vh"

    reg  [3:0] inputs;
    reg        a, a_n, b, b_n, c, c_n, pc;
    wire       y, y_n;

    egal_nand3 gate (y, y_n, a, a_n, b, b_n, c, c_n, pc);

    // outputs, !(A & B & C) while PC is high
    reg [8*32-1:0] label;

    task check_cell;
        input [8*12-1:0] step;
        input            level;
        reg              value;
        begin
            value = !(inputs[2] & inputs[1] & inputs[0]);
            $sformat(label, "nand3/a%0db%0dc%0d/%0s", inputs[2], inputs[1], inputs[0], step);
            check(label, level ? {value, !value} : 2'b00, {y, y_n});
        end
    endtask

    // one PC period per input state, first A then B then C
    initial begin
        {a, a_n, b, b_n, c, c_n, pc} = 7'b0;
        for (inputs = 0; inputs < 8; inputs = inputs + 1) begin
            #5  check_cell("idle_null", 1'b0);

            {a, a_n} = {inputs[2], !inputs[2]};
            {b, b_n} = {inputs[1], !inputs[1]};
            {c, c_n} = {inputs[0], !inputs[0]};
            #5  check_cell("idle", 1'b0);

            pc = 1'b1;
            #5  check_cell("evaluate", 1'b1);

            {a, a_n, b, b_n, c, c_n} = 6'b0;
            #5  check_cell("hold_null", 1'b1);

            pc = 1'b0;
            #5  check_cell("recover", 1'b0);
        end
        verdict;
    end

endmodule
