//======================================================================
// check.vh    sample checks and verdict line for testbenches
//======================================================================

// One line per sample (CHECK <ns> <label> exp=<Y Y_N> got=<Y Y_N> ok|bad),
// then PASS or FAIL <number of bad samples> as the last line.

integer checks = 0;
integer errors = 0;

task check;
    input [8*32-1:0] label;
    input [1:0]      expected;
    input [1:0]      got;
    begin
        checks = checks + 1;
        if (got === expected)
            $display("CHECK %0d %0s exp=%b got=%b ok", $time, label, expected, got);
        else begin
            errors = errors + 1;
            $display("CHECK %0d %0s exp=%b got=%b bad", $time, label, expected, got);
        end
    end
endtask

// $finish(0) keeps vvp from adding its own line to the report.
task verdict;
    begin
        if (errors == 0)
            $display("PASS");
        else
            $display("FAIL %0d", errors);
        $finish(0);
    end
endtask
