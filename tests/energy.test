#=======================================================================
# energy.test    four-phase energy bench procedures
#=======================================================================

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char bench.tcl]

proc near {value expected {tolerance 1e-9}} {
    expr {abs($value - $expected) <= $tolerance * max(1.0, abs($expected))}
}

# run the bench script and return its exit status and output
proc bench {args} {
    global root
    set status [catch {exec tclsh [file join $root char energy.tcl] {*}$args 2>@1} output]
    return [list $status $output]
}

#-----------------------------------------------------------------------
# Statistics
#-----------------------------------------------------------------------

# Population sigma of 1 2 3 4 is sqrt(5/4) = 1.1180; the paper's printed
# equation (3), sqrt(5)/4, gives 0.5590 and NSD 22.36 %.
test statistics-1 {Eav, NED and NSD on hand-computed energies} -body {
    set figures [egal::figures::statistics {1 2 3 4} 4]
    list [near [dict get $figures eav] 2.5] [near [dict get $figures ned] 75.0] \
        [near [dict get $figures nsd] [expr {100 * sqrt(1.25) / 2.5}]]
} -result {1 1 1}

test statistics-2 {population sigma told apart from the printed form} -body {
    set nsd [dict get [egal::figures::statistics {1 2 3 4} 4] nsd]
    list [near $nsd 44.72136 1e-6] [near $nsd [expr {100 * sqrt(5) / 4 / 2.5}] 1e-3]
} -result {1 0}

test statistics-3 {largest and smallest picked with the larger first} -body {
    set figures [egal::figures::statistics {9.0 4.0 6.0} 3]
    list [dict get $figures max] [dict get $figures min] [near [dict get $figures ned] 55.5555555556]
} -result {9.0 4.0 1}

test statistics-4 {largest and smallest picked with the smaller first} -body {
    set figures [egal::figures::statistics {4.0 6.0 9.0} 3]
    list [dict get $figures max] [dict get $figures min] [near [dict get $figures ned] 55.5555555556]
} -result {9.0 4.0 1}

test statistics-5 {a cycle count one short of the sequence fails} -body {
    egal::figures::statistics [lrepeat 15 8.5] 16
} -returnCodes error -result {15 cycle energies, expected 16}

test statistics-6 {an empty energy list fails} -body {
    egal::figures::statistics {} 16
} -returnCodes error -result {no cycle energies}

test statistics-7 {a garbled energy fails} -body {
    egal::figures::statistics {8.5 8.4x 8.6} 3
} -returnCodes error -result {cycle energy is not a number: '8.4x'}

test statistics-8 {a zero energy fails} -body {
    egal::figures::statistics {8.5 0 8.6} 3
} -returnCodes error -match glob -result {*not a positive finite number*}

test statistics-9 {a negative cycle energy passes only when signed} -body {
    set figures [egal::figures::statistics {4.0 -1.0 5.0} 3 1]
    list [near [dict get $figures ned] 120.0] [dict get $figures min] \
        [catch {egal::figures::statistics {4.0 -1.0 5.0} 3}]
} -result {1 -1.0 1}

test statistics-10 {a mean energy at or below zero fails even when signed} -body {
    egal::figures::statistics {1.0 -1.0 -0.5} 3 1
} -returnCodes error -match glob -result {mean cycle energy is not positive*}

#-----------------------------------------------------------------------
# Input sequence
#-----------------------------------------------------------------------

# every ordered pair of the 2^n states exactly once after the warm-up
proc pairs_once {inputs} {
    set states [egal::stimulus::states $inputs]
    set count [expr {1 << $inputs}]
    set seen [dict create]
    foreach pair [egal::stimulus::transitions $states] {
        dict incr seen $pair
    }
    set ok [expr {[dict size $seen] == $count * $count}]
    dict for {pair times} $seen {
        lassign $pair from to
        if {$times != 1 || $from >= $count || $to >= $count} {
            set ok 0
        }
    }
    list [llength $states] $ok
}

test sequence-1 {one input: 4 transitions after the warm-up} -body {
    pairs_once 1
} -result {5 1}

test sequence-2 {two inputs: 16 transitions} -body {
    pairs_once 2
} -result {17 1}

test sequence-3 {three inputs: 64 transitions} -body {
    pairs_once 3
} -result {65 1}

test sequence-4 {four inputs: 256 transitions} -body {
    pairs_once 4
} -result {257 1}

#-----------------------------------------------------------------------
# Output check
#-----------------------------------------------------------------------

test outputs-1 {just inside 10 % of VPC from either rail} -body {
    egal::figures::output_errors {{0.1199 0} {1.0801 1.2}} 1.2
} -result 0

test outputs-2 {just past 10 % of VPC at the end of idle} -body {
    egal::figures::output_errors {{0.1201 0} {0.0 0}} 1.2
} -result 1

test outputs-3 {just past 10 % of VPC in hold} -body {
    egal::figures::output_errors {{1.0799 1.2} {1.2 1.2}} 1.2
} -result 1

test outputs-4 {a garbled sample fails} -body {
    egal::figures::output_errors {{0.1 0} {high 1.2}} 1.2
} -returnCodes error -match glob -result {*not numeric*}

#-----------------------------------------------------------------------
# ngspice log
#-----------------------------------------------------------------------

test log-1 {measures read by name} -body {
    egal::spice::measures "e1                  =  8.55092e-15 from=  1.0e-08 to=  2.0e-08\nyh1 = 1.2e+00\n" {e1 yh1}
} -result {e1 8.55092e-15 yh1 1.2e+00}

test log-2 {a missing measure fails} -body {
    egal::spice::measures "e1 = 8.55092e-15\n" {e1 yh1}
} -returnCodes error -result {measure 'yh1' is missing from the ngspice log}

test log-3 {a failed measure fails} -body {
    egal::spice::measures "e1 = 8.55092e-15\nmeas tran yh1 find failed!\n" {e1}
} -returnCodes error -match glob -result {ngspice reported*}

test log-4 {a value that is not a number fails} -body {
    egal::spice::measures "e1 = nan\n" {e1}
} -returnCodes error -match glob -result {*not a number*}

test log-5 {results need every cycle of the sequence} -body {
    set text ""
    foreach name [egal::bench::measure_names 17] {
        if {$name ne "e16"} {
            append text "$name = 1e-15\n"
        }
    }
    egal::bench::results egal_and2 1.2 $text
} -returnCodes error -result {measure 'e16' is missing from the ngspice log}

test log-6 {expected rails follow the function of the to-state} -body {
    set text ""
    set states [egal::stimulus::states 2]
    for {set i 1} {$i < 17} {incr i} {
        set y [expr {[lindex $states $i] == 3 ? 1.2 : 0.0}]
        append text "e$i = 8e-15\nyi$i = 0\nyni$i = 0\nyh$i = $y\nynh$i = [expr {1.2 - $y}]\n"
        append text "yr$i = 0.6\nynr$i = 0.6\nwy$i = 0.01\nwyn$i = 0.01\n"
    }
    dict get [egal::bench::results egal_and2 1.2 $text] errors
} -result 0

#-----------------------------------------------------------------------
# Loads
#-----------------------------------------------------------------------

test loads-1 {loads in fF come back in F, the rest at their defaults} -body {
    set loads [egal::bench::femto_loads {y 11 y_pc {0 1 0 0}}]
    list [format %.3g [dict get $loads y]] [format %.3g [dict get $loads y_n]] \
        [lmap value [dict get $loads y_pc] {format %.3g $value}]
} -result {1.1e-14 1e-14 {0 1e-15 0 0}}

test loads-2 {a garbled load fails} -body {
    egal::bench::femto_loads {y_n 10f}
} -returnCodes error -result {load 'y_n' is not a number: '10f'}

test loads-3 {three couplings for four power-clocks fail} -body {
    egal::bench::femto_loads {y_pc {0 1 0}}
} -returnCodes error -result {load 'y_pc' needs 4 values, got '0 1 0'}

test loads-4 {an unknown load fails} -body {
    egal::bench::femto_loads {nokit 1}
} -returnCodes error -match glob -result {unknown load 'nokit'*}

#-----------------------------------------------------------------------
# Netlist and script
#-----------------------------------------------------------------------

test netlist-1 {a netlist without the cell fails} -body {
    egal::bench::ports [file join $root tests cases rc_load.spice] egal_and2
} -returnCodes error -match glob -result {*holds no subcircuit 'egal_and2'}

test netlist-2 {ports that do not match the function fail} -body {
    egal::bench::connections egal_and2 {Y Y_N A A_N PC VDD VSS}
} -returnCodes error -result {cell 'egal_and2' has no port B}

test script-1 {a missing netlist stops the bench without figures} -body {
    lassign [bench egal_buf -netlist [file join $root tests cases no_such.spice] \
        -dir [makeDirectory energy_missing]] status output
    list $status [regexp {=} $output] [string match "*cannot be read*" $output]
} -result {1 0 1}

test script-2 {a netlist that ngspice refuses stops the bench without figures} -body {
    lassign [bench egal_buf -netlist [file join $root tests cases energy_garbled.spice] \
        -dir [makeDirectory energy_garbled]] status output
    list $status [regexp {_pct =|output_errors =} $output]
} -result {1 0}

test script-3 {an unknown cell fails} -body {
    lassign [bench egal_nokit -dir [makeDirectory energy_unknown]] status output
    list $status [string match "*no function is known*" $output]
} -result {1 1}

#-----------------------------------------------------------------------
# Driven inputs
#-----------------------------------------------------------------------

set schematic_buf [file join $root cells egal_buf.spice]

# deck of egal_and2 at 10 MHz, inputs from the given driver
proc driven_deck {driver} {
    global root
    egal::bench::deck [dict create cell egal_and2 header header.spice \
        netlist [file join $root cells egal_and2.spice] level 1.2 frequency 10 steps 800 \
        driver $driver]
}

# times and levels of a PWL source line
proc pwl_points {deck name} {
    regexp -line "^$name \\S+ 0 PWL\\((.*)\\)$" $deck -> points
    return $points
}

test drive-1 {one driver a pair on its own previous-phase clock and supply, no ideal rail at the cell} -body {
    set deck [driven_deck [dict create cell egal_buf netlist $schematic_buf]]
    list [regexp -all -line {^Xdrive_} $deck] \
        [regexp -line {^Xdrive_b b b_n in_b in_b_n pc_drive vdd_drive 0 egal_buf$} $deck] \
        [regexp -line {^Vpc_drive pc_drive 0 PULSE\(0 1.2 0 2.5e-08 } $deck] \
        [regexp -line {^Vvdd_drive vdd_drive 0 1.2$} $deck] \
        [regexp -all -line {^V[ab](_n)? } $deck] [regexp -all -line {^Vin_[ab](_n)? } $deck] \
        [regexp -line "^\\.include [string map {. \\.} $schematic_buf]$" $deck] \
        [string match {*v(vdd_drive)*} $deck] [string match {*v(pc_drive)*} $deck]
} -result {2 1 1 1 0 4 1 0 0}

# The warm-up state of egal_and2's sequence is 0, so in_a_n starts risen
# and falls in the driver's hold, a quarter ahead of an ideal rail.
test drive-2 {driver rails lead the ideal ones by a quarter period} -body {
    set deck [driven_deck [dict create cell egal_buf netlist $schematic_buf]]
    set driven [lrange [pwl_points $deck Vin_a_n] 0 5]
    set ideal [lrange [pwl_points [driven_deck {}] Va_n] 0 7]
    list $driven $ideal
} -result {{0 1.2 2.5e-08 1.2 5e-08 0} {0 0 2.5e-08 1.2 5e-08 1.2 7.5e-08 0}}

test drive-3 {the drivers evaluate one state past the sequence} -body {
    set deck [driven_deck [dict create cell egal_buf netlist $schematic_buf]]
    set states [egal::stimulus::states 2]
    set highs 0
    foreach {time level} [pwl_points $deck Vin_b] {
        if {$level > 0} {
            incr highs
        }
    }
    set expected 0
    foreach state [list {*}$states [lindex $states 1]] {
        incr expected [expr {2 * ($state & 1)}]
    }
    expr {$highs == $expected}
} -result 1

test drive-4 {a driver of two inputs fails} -body {
    driven_deck [dict create cell egal_and2 netlist [file join $root cells egal_and2.spice]]
} -returnCodes error -result {driver 'egal_and2' is not a one-input cell}

test drive-5 {a missing driver netlist fails} -body {
    driven_deck [dict create cell egal_buf netlist [file join $root tests cases no_such.spice]]
} -returnCodes error -match glob -result {*no_such.spice' cannot be read}

test drive-6 {a driver without its netlist fails} -body {
    driven_deck [dict create cell egal_buf]
} -returnCodes error -result {driver has no netlist}

test drive-7 {a driver missing a port fails} -body {
    set path [makeFile ".subckt egal_buf Y Y_N A A_N PC VSS\n.ends\n" short_buf.spice]
    driven_deck [dict create cell egal_buf netlist $path]
} -returnCodes error -result {driver 'egal_buf' has ports 'Y Y_N A A_N PC VSS', expected A A_N PC VDD VSS Y Y_N}

test drive-8 {a rail can lead by a quarter period at most} -body {
    egal::stimulus::rail Va a {1 0} 1e-7 1.2 2
} -returnCodes error -result {rail lead must be 0 or 1 quarter period, got '2'}

#-----------------------------------------------------------------------
# Energy against a hand calculation
#-----------------------------------------------------------------------

# A 10 kohm, 100 fF load on PC at 10 MHz, ramps of 25 ns (RC/tau = 0.04):
# each ramp dissipates C V^2 (RC/tau) (1 - RC/tau) = 5.5296 fJ at 1.2 V,
# so a cycle takes 11.059 fJ. Counting the recovered charge with the
# wrong sign would give C V^2 = 144 fJ.
test hand-1 {cycle energy of a plain RC load} -body {
    set folder [makeDirectory energy_rc]
    lassign [bench egal_buf -netlist [file join $root tests cases rc_load.spice] \
        -freq 10 -driver none -dir $folder] status output
    regexp {eav_fj = (\S+)} $output -> eav
    set handle [open [file join $folder energies.txt]]
    set rows [lrange [split [string trim [read $handle]] \n] 1 end]
    close $handle
    set worst 0.0
    foreach row $rows {
        set worst [expr {max($worst, abs([lindex $row 3] - 11.0592) / 11.0592)}]
    }
    list [llength $rows] [expr {abs($eav - 11.0592) / 11.0592 < 0.01}] [expr {$worst < 0.01}]
} -result {4 1 1}

test options-1 {given options over the defaults} -body {
    egal::bench::parse_options {-temp -40} {process tt temp 27} usage
} -result {process tt temp -40}

test options-2 {an unknown option is named with the usage} -body {
    egal::bench::parse_options {-corner ff} {process tt temp 27} "usage: bench"
} -returnCodes error -result "unknown option '-corner'\nusage: bench"

test options-3 {a word without its dash fails} -body {
    egal::bench::parse_options {temp 27} {process tt temp 27} "usage: bench"
} -returnCodes error -result "unknown option 'temp'\nusage: bench"

test options-4 {an option without its value fails} -body {
    egal::bench::parse_options {-temp} {process tt temp 27} "usage: bench"
} -returnCodes error -result "usage: bench"

cleanupTests
