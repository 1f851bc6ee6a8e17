//======================================================================
// and2_miswire_tb.v    egal_and2 with B_N not driven by !B
//======================================================================

`timescale 1ns/10ps

module and2_miswire_tb;

    `include "check.vh"

    reg  a, a_n, q, q_n, m_n, pc;
    wire bad_y,  bad_y_n;
    wire good_y, good_y_n;

    // B_N of the first instance comes from m_n instead of q_n
    egal_and2 miswired (bad_y,  bad_y_n,  a, a_n, q, m_n, pc);
    egal_and2 wired    (good_y, good_y_n, a, a_n, q, q_n, pc);

    initial begin
        {a, a_n, q, q_n, m_n, pc} = 6'b0;

        // idle, B and B_N of the miswired cell both high
        #5  {a, a_n, q, q_n, m_n} = 5'b10101;

        // evaluate
        #5  pc = 1'b1;
        #5  check("miswired/evaluate", 2'bxx, {bad_y,  bad_y_n});
            check("wired/evaluate",    2'b10, {good_y, good_y_n});

        // hold, inputs null
        #5  {a, a_n, q, q_n, m_n} = 5'b0;
        #5  check("miswired/hold_null", 2'bxx, {bad_y,  bad_y_n});
            check("wired/hold_null",    2'b10, {good_y, good_y_n});

        // recover
        #5  pc = 1'b0;
        #5  check("miswired/recover", 2'b00, {bad_y,  bad_y_n});
            check("wired/recover",    2'b00, {good_y, good_y_n});

        verdict;
    end

endmodule
