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

# measures of a cell's transitions, 16 for two inputs and 64 for three
proc kit_log {energies outputs} {
    set lines {}
    set i 1
    foreach energy $energies output $outputs {
        lappend lines "e$i = $energy" "out$i = $output"
        incr i
    }
    return [join $lines \n]\nbench\ done\n
}

if {![info exists ::env(PDK_ROOT)]} {
    set ::env(PDK_ROOT) /opt/pdk
}
set kit_liberty [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib sg13g2_stdcell_typ_1p20V_25C.lib]

# pins by direction and the output's function of a cell in the kit's Liberty
proc liberty_cell {path cell} {
    set text [egal::spice::read_text $path "kit Liberty"]
    set start [string first "\n  cell ($cell) \{\n" $text]
    if {$start < 0} {
        error "$path: no cell $cell"
    }
    set end [string first "\n  \}\n" $text $start]
    set pins [dict create input {} output {}]
    set function ""
    set pin ""
    foreach line [split [string range $text $start $end] \n] {
        if {[regexp {^    pin \((\S+)\) \{} $line -> pin]} {
            continue
        }
        if {[regexp {^      direction : "(\w+)";} $line -> direction]} {
            dict lappend pins $direction $pin
        }
        regexp {^      function : "([^"]*)";} $line -> function
    }
    return [list [dict get $pins input] [dict get $pins output] $function]
}

# States in which the bench's function differs from the kit's, or the
# pins that differ. Liberty's * and + are && and ||.
proc kit_differences {path cell} {
    lassign [liberty_cell $path $cell] inputs outputs function
    lassign [egal::kitcell::function $cell] bench_inputs bench_output
    if {[lsort $inputs] ne [lsort $bench_inputs] || $outputs ne [list $bench_output]} {
        return [list pins $inputs $outputs]
    }
    if {![regexp {^[A-Za-z0-9_()!*+^ ]+$} $function]} {
        error "$path: function '$function' of $cell is not a plain expression"
    }
    set expression [string map {* && + ||} [regsub -all {[A-Za-z_][A-Za-z0-9_]*} $function {$&}]]
    set count [llength $bench_inputs]
    set differences {}
    for {set state 0} {$state < (1 << $count)} {incr state} {
        set values [dict create]
        for {set k 0} {$k < $count} {incr k} {
            dict set values [lindex $bench_inputs $k] [egal::stimulus::bit $state $count $k]
        }
        if {[dict with values {expr $expression ? 1 : 0}] != [egal::kitcell::evaluate $cell $state]} {
            lappend differences $state
        }
    }
    return $differences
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

test pair-3 {egal_nand3 is paired with sg13g2_nand3_1, inputs A B C and output Y as in the kit} -body {
    set kit [egal::kitcell::nearest egal_nand3]
    list $kit [egal::kitcell::function $kit]
} -result {sg13g2_nand3_1 {{A B C} Y {!($A && $B && $C)}}}

test function-1 {xor2 over its four states} -body {
    lmap state {0 1 2 3} {egal::kitcell::evaluate sg13g2_xor2_1 $state}
} -result {0 1 1 0}

test function-2 {the inverter's output is the complement} -body {
    lmap state {0 1} {egal::kitcell::evaluate sg13g2_inv_1 $state}
} -result {1 0}

test function-4 {nand3 over its eight states, A the most significant} -body {
    lmap state {0 1 2 3 4 5 6 7} {egal::kitcell::evaluate sg13g2_nand3_1 $state}
} -result {1 1 1 1 1 1 1 0}

test function-5 {every kit cell's pins and truth table against the kit's typical Liberty} -body {
    dict map {cell entry} $egal::kitcell::functions {
        kit_differences $kit_liberty $cell
    }
} -result {sg13g2_inv_1 {} sg13g2_buf_1 {} sg13g2_and2_1 {} sg13g2_or2_1 {} sg13g2_xor2_1 {} sg13g2_nand3_1 {}}

test function-6 {a misnamed pin differs from the kit's Liberty} -setup {
    set saved $egal::kitcell::functions
    dict set egal::kitcell::functions sg13g2_nand3_1 {{A B D} Y {!($A && $B && $D)}}
} -body {
    kit_differences $kit_liberty sg13g2_nand3_1
} -cleanup {
    set egal::kitcell::functions $saved
} -result {pins {A B C} Y}

# !(A && B) and !(A && B && C) differ only where A = B = 1 and C = 0
test function-7 {a wrong function differs from the kit's Liberty in the state it gets wrong} -setup {
    set saved $egal::kitcell::functions
    dict set egal::kitcell::functions sg13g2_nand3_1 {{A B C} Y {!($A && $B)}}
} -body {
    kit_differences $kit_liberty sg13g2_nand3_1
} -cleanup {
    set egal::kitcell::functions $saved
} -result {6}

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

test deck-4 {a three-input cell: three true rails and 64 transitions} -body {
    set deck [egal::kitcell::deck [dict create cell sg13g2_nand3_1 header h.spice \
        netlist [file join $cases nand3.spice] level 1.2 frequency 10 steps 800 load 10]]
    list [regexp -line {^Xcell out a b c vdd 0 sg13g2_nand3_1$} $deck] \
        [regexp -all -line {^V[abc] } $deck] [regexp -all -line {^V[abc]_n } $deck] \
        [regexp -all -line {^meas tran e[0-9]+ } $deck] [regexp -all -line {^meas tran out[0-9]+ } $deck]
} -result {1 3 0 64 64}

test deck-5 {a kit cell whose pin is misnamed fails} -body {
    egal::kitcell::deck [dict create cell sg13g2_nand3_1 header h.spice \
        netlist [file join $cases nand3_wrong_pin.spice] level 1.2 frequency 10 steps 800 load 10]
} -returnCodes error -result {cell 'sg13g2_nand3_1' has ports 'Y A B D VDD VSS', expected A B C VDD VSS Y}

#-----------------------------------------------------------------------
# Results
#-----------------------------------------------------------------------

test results-1 {Eav and %NED of hand-made energies, a cycle at zero allowed} -body {
    set states [egal::stimulus::states 2]
    set outputs [lmap state [lrange $states 1 end] {expr {[egal::kitcell::evaluate sg13g2_and2_1 $state] * 1.2}}]
    set energies [lrepeat 16 1e-15]
    lset energies 0 0
    lset energies 5 4e-15
    set figures [egal::kitcell::results sg13g2_and2_1 1.2 [kit_log $energies $outputs]]
    list [format %.4f [dict get $figures eav]] [format %.2f [dict get $figures ned]] [dict get $figures errors]
} -result {1.1250 100.00 0}

test results-2 {an output 0.13 V off its rail at 1.2 V is an error} -body {
    set states [egal::stimulus::states 2]
    set outputs [lmap state [lrange $states 1 end] {expr {[egal::kitcell::evaluate sg13g2_and2_1 $state] * 1.2}}]
    lset outputs 3 [expr {[lindex $outputs 3] == 0 ? 0.13 : 1.07}]
    dict get [egal::kitcell::results sg13g2_and2_1 1.2 [kit_log [lrepeat 16 1e-15] $outputs]] errors
} -result 1

test results-3 {a missing measure fails} -body {
    egal::kitcell::results sg13g2_and2_1 1.2 [kit_log [lrepeat 15 1e-15] [lrepeat 15 0]]
} -returnCodes error -result {measure 'e16' is missing from the ngspice log}

test results-4 {a garbled energy fails} -body {
    set energies [lrepeat 16 1e-15]
    lset energies 2 1e-15x
    egal::kitcell::results sg13g2_and2_1 1.2 [kit_log $energies [lrepeat 16 0]]
} -returnCodes error -result {measure 'e3' is not a number: '1e-15x'}

test results-5 {nand3: 64 transitions, an output left high in state 7 is an error} -body {
    set states [egal::stimulus::states 3]
    set outputs [lmap state [lrange $states 1 end] {expr {[egal::kitcell::evaluate sg13g2_nand3_1 $state] * 1.2}}]
    set index [lsearch -exact [lrange $states 1 end] 7]
    lset outputs $index 1.2
    set energies [lrepeat 64 1e-15]
    lset energies 0 3e-15
    set figures [egal::kitcell::results sg13g2_nand3_1 1.2 [kit_log $energies $outputs]]
    list [llength [dict get $figures cycles]] [format %.5f [dict get $figures eav]] \
        [format %.2f [dict get $figures ned]] [dict get $figures errors]
} -result {64 1.03125 66.67 1}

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
