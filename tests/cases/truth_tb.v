//======================================================================
// truth_tb.v    truth tables of the four cells
//======================================================================

`timescale 1ns/10ps

module truth_tb;

    `include "check.vh"

    reg  [2:0] inputs;
    reg        a, a_n, b, b_n, pc;
    wire buf_y,  buf_y_n;
    wire and2_y, and2_y_n;
    wire or2_y,  or2_y_n;
    wire xor2_y, xor2_y_n;

    egal_buf  cell_buf  (buf_y,  buf_y_n,  a, a_n,         pc);
    egal_and2 cell_and2 (and2_y, and2_y_n, a, a_n, b, b_n, pc);
    egal_or2  cell_or2  (or2_y,  or2_y_n,  a, a_n, b, b_n, pc);
    egal_xor2 cell_xor2 (xor2_y, xor2_y_n, a, a_n, b, b_n, pc);

    // outputs of every cell, f while PC is high
    reg [8*32-1:0] label;

    task check_all;
        input [8*12-1:0] step;
        input            level;
        reg              va, vb;
        begin
            va = inputs[1];
            vb = inputs[0];
            $sformat(label, "buf/a%0db%0d/%0s", va, vb, step);
            check(label, level ? {va, !va} : 2'b00, {buf_y, buf_y_n});
            $sformat(label, "and2/a%0db%0d/%0s", va, vb, step);
            check(label, level ? {va & vb, !(va & vb)} : 2'b00, {and2_y, and2_y_n});
            $sformat(label, "or2/a%0db%0d/%0s", va, vb, step);
            check(label, level ? {va | vb, !(va | vb)} : 2'b00, {or2_y, or2_y_n});
            $sformat(label, "xor2/a%0db%0d/%0s", va, vb, step);
            check(label, level ? {va ^ vb, !(va ^ vb)} : 2'b00, {xor2_y, xor2_y_n});
        end
    endtask

    // one PC period per input state, first A then B
    initial begin
        {a, a_n, b, b_n, pc} = 5'b0;
        for (inputs = 0; inputs < 4; inputs = inputs + 1) begin
            #5  check_all("idle_null", 1'b0);

            {a, a_n} = {inputs[1], !inputs[1]};
            {b, b_n} = {inputs[0], !inputs[0]};
            #5  check_all("idle", 1'b0);

            pc = 1'b1;
            #5  check_all("evaluate", 1'b1);

            {a, a_n, b, b_n} = 4'b0;
            #5  check_all("hold_null", 1'b1);

            pc = 1'b0;
            #5  check_all("recover", 1'b0);
        end
        verdict;
    end

endmodule
