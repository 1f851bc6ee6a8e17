#=======================================================================
# verilog_writer.test    cell models written from Liberty
#=======================================================================

package require Tcl 8.6
package require tcltest 2
namespace import ::tcltest::*

set root     [file dirname [file dirname [file normalize [info script]]]]
set script   [file join $root char verilog.tcl]
set cases    [file join $root tests cases]
set fixtures [file join $cases verilog]

source $script
source [file join $root tests icarus.tcl]

#-----------------------------------------------------------------------
# Helpers
#-----------------------------------------------------------------------

# run the script; returns exit status, standard output and standard error
proc run {args} {
    global script
    set output [makeFile {} run.out]
    set errors [makeFile {} run.err]
    set status [catch {
        exec [info nameofexecutable] $script {*}$args > $output 2> $errors
    }]
    list $status [string trim [viewFile run.out]] [string trim [viewFile run.err]]
}

proc fixture {name} {
    file join $::fixtures $name
}

proc slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# model text of one cell, or an error with the script's message
proc generate {liberty cell} {
    set output [file join [temporaryDirectory] $cell.v]
    file delete $output
    lassign [run $liberty $cell $output] status - message
    if {$status != 0} {
        error "verilog.tcl failed: $message"
    }
    set text [slurp $output]
    file delete $output
    return $text
}

proc specify_lines {text} {
    if {![regexp {\n    specify\n(.*?)\n    endspecify\n} $text -> block]} {
        error "no specify block"
    }
    lmap line [split $block \n] {string trim $line}
}

# A copy of a fixture with each from string replaced by its to string.
# A from string that is not in the fixture is an error, so the copy
# always differs where the test means it to.
set variants 0
proc variant {name pairs} {
    set text [slurp [fixture $name]]
    foreach {from to} $pairs {
        if {[string first $from $text] < 0} {
            error "'$from' is not in $name"
        }
        set text [string map [list $from $to] $text]
    }
    makeFile $text variant[incr ::variants].lib
}

# Exit status, whether an output or partial file is left, and whether
# the message matches, for one run that writes a model of cell.
proc refusal {liberty cell pattern} {
    set output [file join [temporaryDirectory] refused $cell.v]
    file delete -force [file dirname $output]
    lassign [run $liberty $cell $output] status text message
    set left [llength [glob -nocomplain [file join [file dirname $output] *]]]
    list $status $text $left [string match $pattern $message]
}

# verdict, number of checks and bad lines of a testbench report
proc summary {report} {
    set lines [split [string trim $report] \n]
    set bad {}
    foreach line [lrange $lines 0 end-1] {
        if {[lindex [check_line $line] 3] eq "bad"} {
            lappend bad $line
        }
    }
    list [lindex $lines end] [expr {[llength $lines] - 1}] $bad
}

# models of the fixtures in a scratch folder
proc models {dir} {
    set result {}
    foreach {liberty cell} {
        buf_tt.lib   egal_buf
        ordered.lib  egal_and2
        ordered.lib  egal_or2
        reversed.lib egal_xor2
    } {
        set path [file join $dir $cell.v]
        lassign [run [fixture $liberty] $cell $path] status - message
        if {$status != 0} {
            error "verilog.tcl failed on $cell: $message"
        }
        dict set result $cell $path
    }
    return $result
}

#-----------------------------------------------------------------------
# Delays and constraints
#-----------------------------------------------------------------------

test verilog_writer-1.1 {egal_and2 with its groups in the usual order} -body {
    specify_lines [generate [fixture ordered.lib] egal_and2]
} -result {{(PC => Y)   = (1.12, 2.12);} {(PC => Y_N) = (3.12, 4.12);} {$setuphold(posedge PC, A, -0.25, 0.125);} {$setuphold(posedge PC, B, -0.375, 0.5);}}

# Y_N before Y, cell_fall before cell_rise, hold before setup, and the
# delay template over load first
test verilog_writer-1.2 {egal_and2 with its groups in the other order} -body {
    specify_lines [generate [fixture reversed.lib] egal_and2]
} -result {{(PC => Y)   = (1.12, 2.12);} {(PC => Y_N) = (3.12, 4.12);} {$setuphold(posedge PC, A, -0.25, 0.125);} {$setuphold(posedge PC, B, -0.375, 0.5);}}

test verilog_writer-1.3 {table given its own index} -body {
    specify_lines [generate [fixture ordered.lib] egal_or2]
} -result {{(PC => Y)   = (21.12, 22.12);} {(PC => Y_N) = (23.12, 24.12);}}

# Only A of the xor2 fixture has setup and hold, and its setup has a rise
# table at -4.25 ns and a fall table at -0.5 ns.
test verilog_writer-1.4 {setup and hold only where both are given, larger table value} -body {
    specify_lines [generate [fixture reversed.lib] egal_xor2]
} -result {{(PC => Y)   = (11.12, 12.12);} {(PC => Y_N) = (13.12, 14.12);} {$setuphold(posedge PC, A, -0.5, 0.125);}}

test verilog_writer-1.5 {sample egal_buf at 1.5 ns and 0.01 pF} -body {
    specify_lines [generate [fixture buf_tt.lib] egal_buf]
} -result {{(PC => Y)   = (0.28434, 0.7455);} {(PC => Y_N) = (0.28427, 0.74764);} {$setuphold(posedge PC, A, -1.25, -1);}}

# Icarus applies specify delays only with -gspecify, which simulate's
# generation argument passes on.
foreach {number liberty} {1 ordered.lib 2 reversed.lib} {
    test verilog_writer-2.$number "delays of egal_and2 from $liberty in Icarus" -setup {
        set dir [scratch]
    } -body {
        set model [file join $dir egal_and2.v]
        lassign [run [fixture $liberty] egal_and2 $model] status - message
        if {$status != 0} {
            error $message
        }
        summary [simulate $dir specify delay_tb [list $model [fixture delay_tb.v]]]
    } -cleanup {
        file delete -force $dir
    } -result {PASS 8 {}}
}

#-----------------------------------------------------------------------
# Function
#-----------------------------------------------------------------------

test verilog_writer-3.1 {Liberty expressions in Verilog} -body {
    lmap text {(A) (A&B) (!A&B)|(A&!B) {A + B * !C} A&B^C !(A^B) A|0 {A * (B + 1)}} {
        egal::verilog::expression $text {A A_N B B_N C C_N}
    }
} -result {(A) {(A & B)} {(~A & B) | (A & ~B)} {A | B & ~C} {A & (B ^ C)} {~(A ^ B)} {A | 1'b0} {A & (B | 1'b1)}}

test verilog_writer-3.2 {garbled or foreign expressions refused} -body {
    lmap text {A& {A B} {(A A)} A' D {} !} {
        catch {egal::verilog::expression $text {A A_N B B_N}}
    }
} -result {1 1 1 1 1 1 1}

test verilog_writer-3.3 {state assignments of the fixtures} -body {
    lmap {liberty cell} {buf_tt.lib egal_buf ordered.lib egal_or2 reversed.lib egal_xor2} {
        regexp -line -inline {^\s*state = \(.*$} [generate [fixture $liberty] $cell]
    }
} -result {{{            state = (A ^ A_N) === 1'b1 ? (A) : 1'bx;}} {{            state = ((A ^ A_N) & (B ^ B_N)) === 1'b1 ? (~A & B) | (A & ~B) | (A & B) : 1'bx;}} {{            state = ((A ^ A_N) & (B ^ B_N)) === 1'b1 ? (~A & B) | (A & ~B) : 1'bx;}}}

foreach {number generation} {1 2012 2 2005} {
    test verilog_writer-3.4.$number "truth tables of the generated models under -g$generation" -setup {
        set dir [scratch]
    } -body {
        set sources [dict values [models $dir]]
        lappend sources [file join $cases truth_tb.v]
        summary [simulate $dir $generation truth_tb $sources]
    } -cleanup {
        file delete -force $dir
    } -result {PASS 80 {}}
}

test verilog_writer-3.5 {sample egal_buf holds its word in a buffer chain} -setup {
    set dir [scratch]
} -body {
    set sources [list [dict get [models $dir] egal_buf] [file join $cases buf_chain_tb.v]]
    summary [simulate $dir 2012 buf_chain_tb $sources]
} -cleanup {
    file delete -force $dir
} -result {PASS 5 {}}

#-----------------------------------------------------------------------
# Table points
#-----------------------------------------------------------------------

test verilog_writer-4.1 {delay template without 1.5 ns} -body {
    refusal [variant ordered.lib {
        "index_1 (\"0.5, 1.5, 15\");\n    index_2" "index_1 (\"0.5, 1.6, 15\");\n    index_2"
    }] egal_and2 "*cell_rise of pin Y of cell egal_and2 (PC transition) has no point 1.5 *"
} -result {1 {} 0 1}

test verilog_writer-4.2 {delay template without 0.01 pF} -body {
    refusal [variant ordered.lib {{0.005, 0.01"} {0.005, 0.012"}}] egal_and2 \
        "*cell_rise of pin Y of cell egal_and2 (load) has no point 0.01 *"
} -result {1 {} 0 1}

test verilog_writer-4.3 {own index of a table without 1.5 ns} -body {
    refusal [variant ordered.lib {
        "          index_1 (\"0.5, 1.5, 15\");" "          index_1 (\"0.5, 1.25, 15\");"
    }] egal_or2 "*cell_fall of pin Y_N of cell egal_or2 (PC transition) has no point 1.5 *"
} -result {1 {} 0 1}

test verilog_writer-4.4 {constraint template without 1.5 ns} -body {
    refusal [variant ordered.lib {
        "related_pin_transition;\n    index_1 (\"0.5, 1.5, 15\")"
        "related_pin_transition;\n    index_1 (\"0.5, 1.6, 15\")"
    }] egal_and2 "*setup_rising of pin A of cell egal_and2 has no point 1.5 *"
} -result {1 {} 0 1}

test verilog_writer-4.5 {no cell_fall table} -body {
    refusal [variant ordered.lib {
        "cell_fall (egal_delay) \{\n          values ( \\\n            \"2.00"
        "retaining_fall (egal_delay) \{\n          values ( \\\n            \"2.00"
    }] egal_and2 "*pin Y of cell egal_and2 has no cell_fall"
} -result {1 {} 0 1}

test verilog_writer-4.6 {table with a row missing} -body {
    refusal [variant ordered.lib {
        "\", \\\n            \"1.20, 1.21, 1.22\" \\" "\" \\"
    }] egal_and2 "*cell_rise of pin Y of cell egal_and2 has 2 rows of values for 3 index points"
} -result {1 {} 0 1}

test verilog_writer-4.7 {value that is not a number} -body {
    refusal [variant ordered.lib {1.11, 1.1l,}] egal_and2 "*holds '1.1l', which is not a number"
} -result {1 {} 0 1}

test verilog_writer-4.8 {setup without hold} -body {
    refusal [variant ordered.lib {hold_rising hold_falling}] egal_and2 \
        "*pin A of cell egal_and2 has setup_rising without hold_rising"
} -result {1 {} 0 1}

#-----------------------------------------------------------------------
# Refusals
#-----------------------------------------------------------------------

test verilog_writer-5.1 {garbled Liberty files} -body {
    set text [slurp [fixture ordered.lib]]
    set cut [makeFile [string range $text 0 [string last "\}" $text]-1] cut.lib]
    lmap {liberty pattern} [list \
        $cut "*file ends inside a group" \
        [variant ordered.lib {table_lookup; table_lookup}] "*line 6: attribute 'delay_model' needs a value and ';'" \
        [variant ordered.lib {{"1ns";} {"1ns;}}] "*string without an end" \
        [variant ordered.lib {{"1ns";} {"1ns"; /* open}}] "*line 8: comment without an end" \
        [variant ordered.lib [list {"1ns";} "\"1ns\"; \}"]] "*: '\}' without a group" \
        [variant ordered.lib {"pin (B_N)" "pin (B_N,)"}] "*'pin' has a garbled argument list" \
        [makeFile {} empty.lib] "*expected one library group"] {
        refusal $liberty egal_and2 $pattern
    }
} -result {{1 {} 0 1} {1 {} 0 1} {1 {} 0 1} {1 {} 0 1} {1 {} 0 1} {1 {} 0 1} {1 {} 0 1}}

test verilog_writer-5.2 {cell not in the library} -body {
    refusal [fixture ordered.lib] egal_xor2 "*ordered.lib: no cell egal_xor2 in the library"
} -result {1 {} 0 1}

test verilog_writer-5.3 {missing Liberty file} -body {
    refusal [file join [temporaryDirectory] none.lib] egal_and2 "*none.lib: no such Liberty file"
} -result {1 {} 0 1}

test verilog_writer-5.4 {latch that is not open while PC is low} -body {
    refusal [variant ordered.lib {{enable : "!PC";} {enable : "PC";}}] egal_and2 \
        "*latch of cell egal_and2 is enabled by 'PC', the model by !PC"
} -result {1 {} 0 1}

test verilog_writer-5.5 {input rail without its complement} -body {
    refusal [variant ordered.lib {{pin (B_N)} {pin (BN)}}] egal_and2 \
        "*input B of cell egal_and2 has no complementary rail"
} -result {1 {} 0 1}

test verilog_writer-5.6 {time unit other than 1 ns} -body {
    refusal [variant ordered.lib {{"1ns"} {"1ps"}}] egal_and2 "*time_unit is 1ps, the model needs 1ns"
} -result {1 {} 0 1}

test verilog_writer-5.7 {usage} -body {
    lassign [run] status output message
    list $status $output [string match "*usage: verilog.tcl LIBERTY CELL OUTPUT*" $message]
} -result {1 {} 1}

#-----------------------------------------------------------------------
# Library folder
#-----------------------------------------------------------------------

test verilog_writer-6.1 {every cell of a library, as one cell at a time} -setup {
    set dir [file join [temporaryDirectory] folder]
    file delete -force $dir
} -body {
    lassign [run [fixture reversed.lib] $dir] status
    set files [lsort [glob -nocomplain -tails -directory $dir *]]
    list $status $files \
        [expr {[slurp [file join $dir egal_xor2.v]] eq [generate [fixture reversed.lib] egal_xor2]}]
} -cleanup {
    file delete -force $dir
} -result {0 {egal_and2.v egal_xor2.v} 1}

test verilog_writer-6.2 {one bad cell leaves no model of any cell} -setup {
    set dir [file join [temporaryDirectory] folder]
    file delete -force $dir
} -body {
    lassign [run [variant reversed.lib {12.12 12.1x}] $dir] status output message
    list $status [glob -nocomplain -directory $dir *] \
        [string match "*cell_fall of pin Y of cell egal_xor2 holds '12.1x'*" $message]
} -cleanup {
    file delete -force $dir
} -result {1 {} 1}

#-----------------------------------------------------------------------
# Banner
#-----------------------------------------------------------------------

test verilog_writer-7.1 {banner and Liberty source} -body {
    lrange [split [generate [fixture ordered.lib] egal_and2] \n] 0 4
} -result {//====================================================================== {// egal_and2.v    behavioural model, latch-based on PC} //====================================================================== {} {// Generated by char/verilog.tcl from tests/cases/verilog/ordered.lib; do not edit by hand.}}

#-----------------------------------------------------------------------
# Three inputs
#-----------------------------------------------------------------------

test verilog_writer-8.1 {egal_nand3: three pairs checked, Y high in seven states} -body {
    regexp -line -inline {^\s*state = \(.*$} [generate [fixture nand3_tt.lib] egal_nand3]
} -result {{            state = ((A ^ A_N) & (B ^ B_N) & (C ^ C_N)) === 1'b1 ? (~A & ~B & ~C) | (~A & ~B & C) | (~A & B & ~C) | (~A & B & C) | (A & ~B & ~C) | (A & ~B & C) | (A & B & ~C) : 1'bx;}}

test verilog_writer-8.2 {sample egal_nand3 at 1.5 ns and 0.01 pF, setup and hold on each true rail} -body {
    specify_lines [generate [fixture nand3_tt.lib] egal_nand3]
} -result {{(PC => Y)   = (0.51686, 0.93734);} {(PC => Y_N) = (0.51035, 0.93088);} {$setuphold(posedge PC, A, 1.25, 1.25);} {$setuphold(posedge PC, B, 1.25, 1.25);} {$setuphold(posedge PC, C, 1.25, 1.25);}}

test verilog_writer-8.3 {truth table of the sample egal_nand3 in Icarus} -setup {
    set dir [scratch]
} -body {
    set model [file join $dir egal_nand3.v]
    lassign [run [fixture nand3_tt.lib] egal_nand3 $model] status - message
    if {$status != 0} {
        error $message
    }
    summary [simulate $dir 2012 nand3_truth_tb [list $model [file join $cases nand3_truth_tb.v]]]
} -cleanup {
    file delete -force $dir
} -result {PASS 40 {}}

test verilog_writer-8.4 {third input rail without its complement} -body {
    refusal [variant nand3_tt.lib {{pin (C_N)} {pin (CN)}}] egal_nand3 \
        "*input C of cell egal_nand3 has no complementary rail"
} -result {1 {} 0 1}

cleanupTests
