#=======================================================================
# vectors.test    four-phase logic vectors for signoff
#=======================================================================

package require Tcl 8.6
package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char vectors.tcl]

#-----------------------------------------------------------------------
# Cycles
#-----------------------------------------------------------------------

test vectors-1.1 {one cycle of egal_and2 to state 10} -body {
    egal::vectors::cycle egal_and2 2
} -result {{A=1 A_N=0 B=0 B_N=1 PC=0} PC=1 {A=0 A_N=0 B=0 B_N=0} {? PC=0}}

test vectors-1.2 {every ordered pair of states follows the warm-up} -body {
    set states {}
    foreach vector [egal::vectors::sequence egal_and2] {
        if {[regexp {^A=(\d) A_N=\d B=(\d) B_N=\d PC=0$} $vector -> a b]} {
            lappend states [expr {2 * $a + $b}]
        }
    }
    set pairs {}
    for {set i 1} {$i < [llength $states]} {incr i} {
        lappend pairs [lindex $states [expr {$i - 1}]][lindex $states $i]
    }
    list [llength $states] [llength [lsort -unique $pairs]]
} -result {17 16}

test vectors-1.3 {only the step after PC falls with null inputs is not judged} -body {
    set marked {}
    set vectors [egal::vectors::sequence egal_buf]
    for {set i 0} {$i < [llength $vectors]} {incr i} {
        if {[string index [lindex $vectors $i] 0] eq "?"} {
            lappend marked [expr {$i % 4}] [lindex $vectors [expr {$i - 1}]]
        }
    }
    lsort -unique $marked
} -result {3 {A=0 A_N=0}}

test vectors-1.4 {unknown cell fails} -body {
    egal::vectors::sequence egal_nokit_and2
} -returnCodes error -match glob -result {no function is known*}

test vectors-1.5 {egal_nand3 takes every ordered pair of its eight states} -body {
    set states {}
    foreach vector [egal::vectors::sequence egal_nand3] {
        if {[regexp {^A=(\d) A_N=\d B=(\d) B_N=\d C=(\d) C_N=\d PC=0$} $vector -> a b c]} {
            lappend states [expr {4 * $a + 2 * $b + $c}]
        }
    }
    set pairs {}
    for {set i 1} {$i < [llength $states]} {incr i} {
        lappend pairs [lindex $states [expr {$i - 1}]][lindex $states $i]
    }
    list [llength [egal::vectors::sequence egal_nand3]] [llength $states] [llength [lsort -unique $pairs]]
} -result {260 65 64}

test vectors-1.6 {one cycle of egal_nand3 to state 110} -body {
    egal::vectors::cycle egal_nand3 6
} -result {{A=1 A_N=0 B=1 B_N=0 C=0 C_N=1 PC=0} PC=1 {A=0 A_N=0 B=0 B_N=0 C=0 C_N=0} {? PC=0}}

test vectors-1.7 {legal inputs of one, two and three pairs} -body {
    lmap cell {egal_buf egal_xor2 egal_nand3} {egal::vectors::legal $cell}
} -result {{(A ^ A_N)} {(A ^ A_N) & (B ^ B_N)} {(A ^ A_N) & (B ^ B_N) & (C ^ C_N)}}

test vectors-1.8 {legal of an unknown cell fails} -body {
    egal::vectors::legal egal_nokit_nand3
} -returnCodes error -match glob -result {no function is known*}

test vectors-1.9 {each cell of the file names its legal inputs before its vectors} -body {
    regexp -all -inline {name    = "egal_\w+"\nlegal   = "[^"]*"\nvectors = \[} [egal::vectors::toml {egal_buf egal_nand3}]
} -result {{name    = "egal_buf"
legal   = "(A ^ A_N)"
vectors = [} {name    = "egal_nand3"
legal   = "(A ^ A_N) & (B ^ B_N) & (C ^ C_N)"
vectors = [}}

#-----------------------------------------------------------------------
# Committed file
#-----------------------------------------------------------------------

test vectors-2.1 {signoff/vectors.toml is what the generator writes} -body {
    set handle [open [file join $root signoff vectors.toml]]
    set committed [read $handle]
    close $handle
    expr {$committed eq [egal::vectors::toml {egal_buf egal_and2 egal_or2 egal_xor2 egal_nand3}]}
} -result 1

cleanupTests
