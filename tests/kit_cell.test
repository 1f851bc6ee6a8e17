#=======================================================================
# kit_cell.test    energy bench of one kit cell
#=======================================================================

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases kit_cell]
source [file join $root char kit_cell.tcl]

proc kit_cell {args} {
    global root
    set status [catch {exec tclsh [file join $root char kit_cell.tcl] {*}$args 2>@1} output]
    list $status $output
}

# measures of a two-input cell's 16 transitions
proc and2_log {energies outputs} {
    set lines {}
    set i 1
    foreach energy $energies output $outputs {
        lappend lines "e$i = $energy" "out$i = $output"
        incr i
    }
    return [join $lines \n]\nbench\ done\n
}

#-----------------------------------------------------------------------
# Cells
#-----------------------------------------------------------------------

test pair-1 {the nearest kit cell of egal_xor2} -body {
    egal::kitcell::nearest egal_xor2
} -result sg13g2_xor2_1

test pair-2 {an egal cell with no kit cell fails and names the table} -body {
    egal::kitcell::nearest egal_nokit
} -returnCodes error -match glob -result {no kit cell is paired with 'egal_nokit' (*char/kit_cell.tcl)}

test function-1 {xor2 over its four states} -body {
    lmap state {0 1 2 3} {egal::kitcell::evaluate sg13g2_xor2_1 $state}
} -result {0 1 1 0}

test function-2 {the inverter's output is the complement} -body {
    lmap state {0 1} {egal::kitcell::evaluate sg13g2_inv_1 $state}
} -result {1 0}

test function-3 {an unknown kit cell fails} -body {
    egal::kitcell::evaluate sg13g2_nokit_1 0
} -returnCodes error -match glob -result {no function is known for kit cell 'sg13g2_nokit_1'*}

#-----------------------------------------------------------------------
# Deck
#-----------------------------------------------------------------------

test deck-1 {ports in the netlist's order, 10 fF on the output, true rails only} -body {
    set deck [egal::kitcell::deck [dict create cell sg13g2_and2_1 header h.spice \
        netlist [file join $cases and2.spice] level 1.2 frequency 10 steps 800 load 10]]
    list [regexp -line {^Xcell out a b vdd 0 sg13g2_and2_1$} $deck] \
        [regexp -line {^Cout out 0 1e-14$} $deck] \
        [regexp -all -line {^V[ab] } $deck] [regexp -all -line {^Va_n } $deck] \
        [regexp -all -line {^meas tran e[0-9]+ } $deck] [regexp -all -line {^meas tran out[0-9]+ } $deck]
} -result {1 1 2 0 16 16}

test deck-2 {an input switches within 0.1 ns at the period's start} -body {
    set deck [egal::kitcell::deck [dict create cell sg13g2_inv_1 header h.spice \
        netlist [file join $cases inverter.spice] level 1.2 frequency 10 steps 800 load 10]]
    regexp -line {^Va a 0 PWL\(0 0 (\S+ \S+ \S+ \S+)} $deck -> first
    set first
} -result {1e-07 0 1.001e-07 0}

test deck-3 {a port that the bench does not know fails} -body {
    egal::kitcell::deck [dict create cell sg13g2_and2_1 header h.spice \
        netlist [file join $cases and2_extra_port.spice] level 1.2 frequency 10 steps 800 load 10]
} -returnCodes error -match glob -result {cell 'sg13g2_and2_1' has ports 'X A B C VDD VSS'*}

#-----------------------------------------------------------------------
# Results
#-----------------------------------------------------------------------

test results-1 {Eav and %NED of hand-made energies, a cycle at zero allowed} -body {
    set states [egal::stimulus::states 2]
    set outputs [lmap state [lrange $states 1 end] {expr {[egal::kitcell::evaluate sg13g2_and2_1 $state] * 1.2}}]
    set energies [lrepeat 16 1e-15]
    lset energies 0 0
    lset energies 5 4e-15
    set figures [egal::kitcell::results sg13g2_and2_1 1.2 [and2_log $energies $outputs]]
    list [format %.4f [dict get $figures eav]] [format %.2f [dict get $figures ned]] [dict get $figures errors]
} -result {1.1250 100.00 0}

test results-2 {an output 0.13 V off its rail at 1.2 V is an error} -body {
    set states [egal::stimulus::states 2]
    set outputs [lmap state [lrange $states 1 end] {expr {[egal::kitcell::evaluate sg13g2_and2_1 $state] * 1.2}}]
    lset outputs 3 [expr {[lindex $outputs 3] == 0 ? 0.13 : 1.07}]
    dict get [egal::kitcell::results sg13g2_and2_1 1.2 [and2_log [lrepeat 16 1e-15] $outputs]] errors
} -result 1

test results-3 {a missing measure fails} -body {
    egal::kitcell::results sg13g2_and2_1 1.2 [and2_log [lrepeat 15 1e-15] [lrepeat 15 0]]
} -returnCodes error -result {measure 'e16' is missing from the ngspice log}

test results-4 {a garbled energy fails} -body {
    set energies [lrepeat 16 1e-15]
    lset energies 2 1e-15x
    egal::kitcell::results sg13g2_and2_1 1.2 [and2_log $energies [lrepeat 16 0]]
} -returnCodes error -result {measure 'e3' is not a number: '1e-15x'}

#-----------------------------------------------------------------------
# Hand calculation
#-----------------------------------------------------------------------

# wiring 1 fF; junctions 1 x 0.976 + 3 x 0.0253 + 1 x 0.030 and
# 2 x 0.863 + 4 x 0.0319 + 2 x 0.0275 fF; overlap 3 um x 0.45 fF/um
test hand-1 {own capacitance and energy of a hand-made inverter} -body {
    set hand [egal::kitcell::hand_energy [file join $cases inverter.spice] sg13g2_inv_1 10 1.2]
    list [format %.4f [dict get $hand own]] [format %.4f [dict get $hand energy]]
} -result {5.3405 22.0903}

test hand-2 {a device model with no junction figures fails} -body {
    egal::kitcell::hand_energy [file join $cases unknown_model.spice] sg13g2_inv_1 10 1.2
} -returnCodes error -match glob -result {*device model 'sg13_hv_nmos' has no junction figures}

test hand-3 {an output that no device drives fails} -body {
    egal::kitcell::hand_energy [file join $cases undriven.spice] sg13g2_inv_1 10 1.2
} -returnCodes error -match glob -result {*no device of sg13g2_inv_1 drives Y}

test hand-4 {a missing netlist fails} -body {
    egal::kitcell::hand_energy [file join $cases nothing.spice] sg13g2_inv_1 10 1.2
} -returnCodes error -match glob -result {netlist '*nothing.spice' cannot be read}

test compare-1 {just inside the tolerance above} -body {
    string match "*ratio 1.190" [egal::kitcell::compare_hand 11.9 10 2 0.20]
} -result 1

test compare-2 {just past the tolerance above} -body {
    egal::kitcell::compare_hand 12.1 10 2 0.20
} -returnCodes error -match glob -result {*ratio 1.210, outside 1 +- 0.20}

test compare-3 {just past the tolerance below} -body {
    egal::kitcell::compare_hand 7.9 10 2 0.20
} -returnCodes error -match glob -result {*ratio 0.790, outside*}

test compare-4 {a bench at twice the hand figure fails} -body {
    egal::kitcell::compare_hand 20 10 2 0.20
} -returnCodes error -match glob -result {*ratio 2.000, outside*}

#-----------------------------------------------------------------------
# Command line
#-----------------------------------------------------------------------

test command-1 {an unknown option is named} -body {
    kit_cell sg13g2_inv_1 -corner tt
} -match glob -result {1 {kit_cell.tcl: unknown option '-corner'*usage: kit_cell.tcl CELL*}}

test command-2 {a garbled temperature fails} -body {
    kit_cell sg13g2_inv_1 -temp hot
} -match glob -result {1 {kit_cell.tcl: -temp must be a number, got 'hot'*}}

test command-3 {an unknown process names the valid ones} -body {
    kit_cell sg13g2_inv_1 -process nokit -netlist [file join $cases inverter.spice] \
        -dir [file join [temporaryDirectory] nokit]
} -cleanup {
    file delete -force [file join [temporaryDirectory] nokit]
} -match glob -result {1 {kit_cell.tcl: unknown process corner 'nokit', expected one of tt ss ff sf fs*}}

cleanupTests
