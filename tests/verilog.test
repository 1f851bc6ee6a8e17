#=======================================================================
# verilog.test    Icarus tests of the cell models
#=======================================================================

package require Tcl 8.6
package require tcltest 2
namespace import ::tcltest::*

set root   [file dirname [file dirname [file normalize [info script]]]]
set cells  [file join $root cells]
set cases  [file join $root tests cases]
set faults [file join $root tests faults]

source [file join $root tests icarus.tcl]

#-----------------------------------------------------------------------
# Helpers
#-----------------------------------------------------------------------

# Check the report of a testbench and return it as a dict (checks, failures,
# verdict, labels, bad lines). Anything but CHECK lines and one closing
# verdict line is an error.
proc parse_report {text} {
    set lines [split [string trim $text] \n]
    if {[llength $lines] < 2} {
        error "cannot parse report: too short"
    }
    set checks   0
    set failures 0
    set labels   {}
    set bad      {}

    foreach line [lrange $lines 0 end-1] {
        lassign [check_line $line] label expected got status
        if {[string length $expected] != 2} {
            error "cannot parse report line: $line"
        }
        incr checks
        if {$status eq "bad"} {
            incr failures
            lappend bad $line
        }
        lappend labels $label
    }

    set last [lindex $lines end]
    if {$last eq "PASS"} {
        set verdict PASS
        set count   0
    } elseif {![regexp {^FAIL (\d+)$} $last -> count]} {
        error "cannot parse report verdict: $last"
    } else {
        set verdict FAIL
    }
    if {$count != $failures || ($verdict eq "FAIL" && $count == 0)} {
        error "cannot parse report, verdict $last after $failures bad checks"
    }

    return [dict create checks $checks failures $failures \
                verdict $verdict labels $labels bad $bad]
}

# number of checks per cell, from the first part of each label
proc tally {report} {
    set counts {}
    foreach label [dict get $report labels] {
        dict incr counts [lindex [split $label /] 0]
    }
    return $counts
}

#-----------------------------------------------------------------------
# Buffer chain
#-----------------------------------------------------------------------

test verilog-1.1 {three buffers on phases 0 to 2 carry 1,0,0,1,1} -setup {
    set dir [scratch]
} -body {
    set sources [list [file join $cells egal_buf.v] \
                      [file join $cases buf_chain_tb.v]]
    set report [parse_report [simulate $dir 2012 buf_chain_tb $sources]]
    dict with report {list $verdict $checks $bad}
} -cleanup {
    file delete -force $dir
} -result {PASS 5 {}}

test verilog-1.2 {buffer chain under -g2005} -setup {
    set dir [scratch]
} -body {
    set sources [list [file join $cells egal_buf.v] \
                      [file join $cases buf_chain_tb.v]]
    set report [parse_report [simulate $dir 2005 buf_chain_tb $sources]]
    dict with report {list $verdict $checks $bad}
} -cleanup {
    file delete -force $dir
} -result {PASS 5 {}}

# The patch removes the latch from a copy of egal_buf, and every word must
# then be lost in the chain.
test verilog-1.3 {chain fails with a combinational buffer} -setup {
    set dir [scratch]
} -body {
    set model [file join $dir egal_buf.v]
    file copy [file join $cells egal_buf.v] $model
    exec patch --batch --silent $model \
        [file join $faults combinational_buf.patch] 2>@1

    set sources [list $model [file join $cases buf_chain_tb.v]]
    set report  [parse_report [simulate $dir 2012 buf_chain_tb $sources]]
    dict with report {list $verdict $failures}
} -cleanup {
    file delete -force $dir
} -result {FAIL 5}

#-----------------------------------------------------------------------
# Truth tables
#-----------------------------------------------------------------------

foreach {number generation} {1 2012 2 2005} {
    test verilog-2.$number "truth tables of all cells under -g$generation" -setup {
        set dir [scratch]
    } -body {
        set sources {}
        foreach cell {egal_buf egal_and2 egal_or2 egal_xor2} {
            lappend sources [file join $cells $cell.v]
        }
        lappend sources [file join $cases truth_tb.v]
        set report [parse_report [simulate $dir $generation truth_tb $sources]]
        dict with report {list $verdict [tally $report] $bad}
    } -cleanup {
        file delete -force $dir
    } -result {PASS {buf 20 and2 20 or2 20 xor2 20} {}}
}

foreach {number generation} {1 2012 2 2005} {
    test verilog-2.3.$number "truth table of egal_nand3 under -g$generation" -setup {
        set dir [scratch]
    } -body {
        set sources [list [file join $cells egal_nand3.v] [file join $cases nand3_truth_tb.v]]
        set report [parse_report [simulate $dir $generation nand3_truth_tb $sources]]
        dict with report {list $verdict [tally $report] $bad}
    } -cleanup {
        file delete -force $dir
    } -result {PASS {nand3 40} {}}
}

#-----------------------------------------------------------------------
# Miswired rail
#-----------------------------------------------------------------------

test verilog-3.1 {egal_and2 with B and B_N both high gives x in hold} -setup {
    set dir [scratch]
} -body {
    set sources [list [file join $cells egal_and2.v] \
                      [file join $cases and2_miswire_tb.v]]
    set report [parse_report [simulate $dir 2012 and2_miswire_tb $sources]]
    dict with report {list $verdict $checks $bad}
} -cleanup {
    file delete -force $dir
} -result {PASS 6 {}}

#-----------------------------------------------------------------------
# Report parser
#-----------------------------------------------------------------------

test verilog-4.1 {parser accepts a well-formed report} -body {
    dict get [parse_report "CHECK 45 stage2/word0 exp=10 got=00 bad\nFAIL 1"] \
        failures
} -result 1

test verilog-4.2 {parser rejects garbled output} -body {
    parse_report "CHECK 45 stage2/word0 exp=10 got=1\n#!garbage\nPASS"
} -returnCodes error -match glob -result {cannot parse*}

test verilog-4.3 {parser rejects empty output} -body {
    parse_report ""
} -returnCodes error -match glob -result {cannot parse*}

test verilog-4.4 {parser rejects a verdict that disagrees with the checks} -body {
    parse_report "CHECK 45 stage2/word0 exp=10 got=00 bad\nPASS"
} -returnCodes error -match glob -result {cannot parse*}

test verilog-4.5 {parser rejects a report cut off before its verdict} -body {
    parse_report "CHECK 45 stage2/word0 exp=10 got=10 ok\nCHECK 85 stage2/word1 exp=01 got=01 ok"
} -returnCodes error -match glob -result {cannot parse*}

cleanupTests
