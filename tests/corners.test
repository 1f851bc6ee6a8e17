#=======================================================================
# corners.test    egal and kit cells over corners and mismatch
#=======================================================================

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases corners]
source [file join $root char corners.tcl]

# points-file row of the egal family
proc point {cell ned {errors 0} {family egal} {eav 4.0} {process tt} {temp 27} {seed -}} {
    list $family $cell $process 1.2 $temp 10 $seed $eav $ned 0.5 $errors
}

#-----------------------------------------------------------------------
# Points
#-----------------------------------------------------------------------

test points-1 {five processes at 1.2 V and two supply corners, four temperatures, three frequencies} -body {
    set points [egal::corners::points all]
    list [llength $points] [llength [lsearch -all -index 1 $points 1.08]] \
        [llength [lsearch -all -index 2 $points -40]] [lindex $points 0]
} -result {84 12 21 {tt 1.2 -40 1}}

test points-2 {CI's points are the specification's nominal corners} -body {
    egal::corners::points ci
} -result {{tt 1.2 27 1} {tt 1.2 27 10} {tt 1.2 27 100} {ss 1.08 125 1} {ss 1.08 125 10} {ss 1.08 125 100}}

test points-3 {an unknown set fails} -body {
    egal::corners::points most
} -returnCodes error -result {unknown set of points 'most', expected all or ci}

test name-1 {folder names in the kit's manner, -40 C as m40C} -body {
    list [egal::corners::name {ff 1.2 -40 1}] [egal::corners::name {ss 1.08 125 100} 3]
} -result {ff_1p20V_m40C_1MHz ss_1p08V_125C_100MHz_seed3}

test header-1 {a seed reads the mismatch section after the seed option} -body {
    set text [egal::spice::header_text ff 125 1.2 7]
    list [regexp {\.options seed=7\n\.lib \S+cornerMOSlv.lib mos_ff_mismatch\n} $text] \
        [regexp {mismatch} [egal::spice::header_text ff 125 1.2]]
} -result {1 0}

test header-2 {a garbled seed fails} -body {
    egal::spice::header_text ff 125 1.2 seven
} -returnCodes error -result {mismatch seed must be a positive integer, got 'seven'}

#-----------------------------------------------------------------------
# Runs
#-----------------------------------------------------------------------

test run-1 {egal_nand3 and its kit cell: 64 transitions each, the kit cell on its own pins} -setup {
    set folder [file join [temporaryDirectory] corner_runs]
} -body {
    set egal [egal::corners::run $folder egal egal_nand3 {ss 1.08 125 10} "" [file join $cases egal_nand3.spice] 0]
    set kit [egal::corners::run $folder kit sg13g2_nand3_1 {ss 1.08 125 10} "" [file join $cases sg13g2_nand3_1.spice] 0]
    list [lindex $egal 4] [regexp -all -line {^meas tran e[0-9]+ } [lindex $egal 6]] \
        [regexp -all -line {^V[abc](_n)? } [lindex $egal 6]] \
        [lindex $kit 4] [regexp -all -line {^meas tran e[0-9]+ } [lindex $kit 6]] \
        [regexp -line {^Xcell out a b c vdd 0 sg13g2_nand3_1$} [lindex $kit 6]] [file tail [lindex $kit 7]]
} -cleanup {
    file delete -force $folder
} -result {{egal_nand3 ss 1.08 V 125 C 10 MHz} 64 6 {sg13g2_nand3_1 ss 1.08 V 125 C 10 MHz} 64 1 ss_1p08V_125C_10MHz}

test run-2 {an egal run driven by egal_buf: one driver a pair and no ideal rail at the cell} -setup {
    set folder [file join [temporaryDirectory] corner_driven]
} -body {
    set driver [dict create cell egal_buf netlist [file join $root cells egal_buf.spice]]
    set egal [egal::corners::run $folder egal egal_nand3 {ss 1.08 -40 100} "" \
        [file join $cases egal_nand3.spice] 0 $driver]
    set deck [lindex $egal 6]
    list [regexp -all -line {^Xdrive_[abc] [abc] [abc]_n in_[abc] in_[abc]_n pc_drive vdd_drive 0 egal_buf$} $deck] \
        [regexp -all -line {^V[abc](_n)? } $deck] [regexp -all -line {^Vin_[abc](_n)? } $deck]
} -cleanup {
    file delete -force $folder
} -result {3 0 6}

set launch {{egal egal_buf} {kit sg13g2_buf_1} {egal egal_and2} {kit sg13g2_and2_1} {egal egal_and2}
    {egal egal_nand3} {kit sg13g2_nand3_1} {mismatch egal_nand3}}

test order-1 {egal before kit, more inputs first, one cell's runs in their order} -body {
    egal::corners::order $launch
} -result {5 7 2 4 0 6 3 1}

test order-2 {the same order from the runs given in reverse} -body {
    egal::corners::order [lreverse $launch]
} -result {0 2 3 5 7 1 4 6}

test order-3 {a kit cell with no function fails} -body {
    egal::corners::order {{egal egal_and2} {kit sg13g2_nokit_1}}
} -returnCodes error -match glob -result {no function is known for kit cell 'sg13g2_nokit_1'*}

#-----------------------------------------------------------------------
# Limits and misses
#-----------------------------------------------------------------------

test limits-1 {the specification's maxima of a cell} -body {
    egal::corners::limits [file join $cases limits.toml] egal_and2
} -result {egal_and2 {ned 10 errors 0}}

test limits-2 {a cell with no errors row fails} -body {
    egal::corners::limits [file join $cases limits.toml] {egal_and2 egal_buf}
} -returnCodes error -match glob -result {*limits.toml: no spec row errors_egal_buf with a max}

test limits-3 {a missing limits file fails} -body {
    egal::corners::limits [file join $cases nothing.toml] egal_and2
} -returnCodes error -match glob -result {*nothing.toml: no such limits file}

set limits {egal_and2 {ned 10 errors 0}}

test misses-1 {just past 10 %NED is a miss, 10 itself is not} -body {
    egal::corners::misses [list [point egal_and2 10.0] [point egal_and2 10.001 0 egal 4.0 ff 150]] $limits
} -result {{{egal_and2 ff 1.20 V 150 C 10 MHz} 10.001 0}}

test misses-2 {one output error is a miss} -body {
    egal::corners::misses [list [point egal_and2 1.0 1]] $limits
} -result {{{egal_and2 tt 1.20 V 27 C 10 MHz} 1.0 1}}

test misses-3 {kit and mismatch points are not judged} -body {
    egal::corners::misses [list [point sg13g2_and2_1 90 0 kit] [point egal_and2 18 0 mismatch 4.0 ff 125 3]] $limits
} -result {}

test misses-4 {a cell with no limits fails} -body {
    egal::corners::misses [list [point egal_or2 1.0]] $limits
} -returnCodes error -result {no limits for egal_or2}

#-----------------------------------------------------------------------
# Pending list
#-----------------------------------------------------------------------

set miss {{egal_and2 ff 1.20 V 150 C 1 MHz} 10.5 0}

test pending-1 {a miss named in the row is a listed miss} -body {
    set path [makeFile "brief:report:corners   1 point above 10 %NED: egal_and2 ff 1.20 V 150 C 1 MHz 10.5" p1]
    egal::corners::check_pending $path [list $miss]
} -result {{corners: egal_and2 ff 1.20 V 150 C 1 MHz: 10.500 %NED, 0 output errors (listed miss)}}

test pending-2 {a miss that the row does not name fails} -body {
    set path [makeFile "brief:report:corners   egal_and2 ff 1.20 V 125 C 1 MHz 10.5" p2]
    egal::corners::check_pending $path [list $miss]
} -returnCodes error -match glob -result {*1 points miss the specification and are not named in the row brief:report:corners*}

test pending-3 {a miss with no row fails} -body {
    set path [makeFile "plan:block:sta   not timed yet" p3]
    egal::corners::check_pending $path [list $miss]
} -returnCodes error -match glob -result {*not named in the row*}

test pending-4 {over every point, a row with no miss is stale} -body {
    set path [makeFile "brief:report:corners   not run yet" p4]
    egal::corners::check_pending $path {}
} -returnCodes error -match glob -result {*the row brief:report:corners is stale*}

test pending-5 {over CI's points, the row may name points outside them} -body {
    set path [makeFile "brief:report:corners   egal_and2 ff 1.20 V 150 C 1 MHz 10.5" p5]
    egal::corners::check_pending $path {} 0
} -result {}

test pending-6 {a missing pending list fails} -body {
    egal::corners::check_pending [file join $cases nothing] {}
} -returnCodes error -match glob -result {*nothing: no such pending list}

#-----------------------------------------------------------------------
# Gate independence
#-----------------------------------------------------------------------

test sigma-1 {population sigma of 1 2 3 4 is sqrt(1.25)} -body {
    lmap value [egal::corners::sigma {1 2 3 4}] {format %.6f $value}
} -result {1.118034 2.500000}

test sigma-2 {no values fail} -body {
    egal::corners::sigma {}
} -returnCodes error -result {no values}

# Eav 3, 4 and 5 fJ: sigma sqrt(2/3) = 0.8165, 20.41 % of 4
test independence-1 {hand-computed sigma and share at one point} -body {
    set rows [list [point egal_and2 1 0 egal 3.0] [point egal_or2 1 0 egal 4.0] [point egal_xor2 1 0 egal 5.0]]
    lassign [egal::corners::independence $rows {egal_and2 egal_or2 egal_xor2}] entry
    list {*}[lrange $entry 0 4] {*}[lmap value [lrange $entry 5 end] {format %.4f $value}]
} -result {egal tt 1.2 27 10 0.8165 4.0000 20.4124}

test independence-2 {the kit family is taken through the nearest kit cells} -body {
    set rows [list [point sg13g2_and2_1 50 0 kit 2.0] [point sg13g2_or2_1 50 0 kit 2.0] [point sg13g2_xor2_1 50 0 kit 8.0]]
    lassign [egal::corners::independence $rows {egal_and2 egal_or2 egal_xor2}] entry
    list [lindex $entry 0] [format %.4f [lindex $entry 5]] [format %.4f [lindex $entry 6]]
} -result {kit 2.8284 4.0000}

test independence-3 {a missing cell fails} -body {
    set rows [list [point egal_and2 1 0 egal 3.0] [point egal_xor2 1 0 egal 5.0]]
    egal::corners::independence $rows {egal_and2 egal_or2 egal_xor2}
} -returnCodes error -result {no Eav of egal_or2 at tt 1.2 27 10}

test worst-1 {the greatest share, first of two} -body {
    lindex [egal::corners::worst {{egal tt 1.2 27 1 0.2 4.0 5.0} {egal ss 1.08 125 1 0.1 4.0 2.5}} egal] 1
} -result tt

test worst-2 {the greatest share, second of two} -body {
    lindex [egal::corners::worst {{egal ss 1.08 125 1 0.1 4.0 2.5} {egal tt 1.2 27 1 0.2 4.0 5.0}} egal] 1
} -result tt

test worst-3 {a family with no points fails} -body {
    egal::corners::worst {{egal tt 1.2 27 1 0.2 4.0 5.0}} kit
} -returnCodes error -result {no points of family kit}

#-----------------------------------------------------------------------
# Mismatch
#-----------------------------------------------------------------------

test mismatch-1 {mean, sigma, least, worst seed and errors, worst first} -body {
    set rows [list [point egal_and2 6.0 0 mismatch 4.0 ff 125 1] [point egal_and2 2.0 1 mismatch 4.0 ff 125 2]]
    lassign [egal::corners::mismatch $rows] entry
    list {*}[lrange $entry 0 5] {*}[lmap value [lrange $entry 6 9] {format %.2f $value}] {*}[lrange $entry 10 end]
} -result {egal_and2 ff 1.2 125 10 2 4.00 2.00 2.00 6.00 1 1}

test mismatch-2 {the worst seed, last of two} -body {
    set rows [list [point egal_and2 2.0 0 mismatch 4.0 ff 125 1] [point egal_and2 6.0 0 mismatch 4.0 ff 125 2]]
    lindex [egal::corners::mismatch $rows] 0 10
} -result 2

#-----------------------------------------------------------------------
# Points file
#-----------------------------------------------------------------------

test read-1 {a written points file reads back} -body {
    set path [file join [temporaryDirectory] points.txt]
    egal::corners::write_points $path [list [point egal_and2 1.5] [point sg13g2_and2_1 90 0 kit 5.0]] "run of test"
    lassign [egal::corners::read_points $path] run rows
    list $run [llength $rows] [lindex $rows 1 1]
} -cleanup {
    file delete $path
} -result {{run of test} 2 sg13g2_and2_1}

test read-2 {a garbled value fails} -body {
    egal::corners::read_points [makeFile "# run\negal egal_and2 tt 1.2 27 10 - 4.0 1.5x 0.5 0" g.txt]
} -returnCodes error -match glob -result {*g.txt line 2: '1.5x' is not a number}

test read-3 {a short line fails} -body {
    egal::corners::read_points [makeFile "# run\negal egal_and2 tt 1.2 27 10 - 4.0 1.5 0.5" s.txt]
} -returnCodes error -match glob -result {*s.txt line 2: expected 11 fields*}

test read-4 {a file without its run line fails} -body {
    egal::corners::read_points [makeFile "egal egal_and2 tt 1.2 27 10 - 4.0 1.5 0.5 0" r.txt]
} -returnCodes error -match glob -result {*r.txt: no run line}

test command-1 {an unknown option is named} -body {
    list [catch {exec tclsh [file join $root char corners.tcl] -sets all 2>@1} output] $output
} -match glob -result {1 {corners.tcl: unknown option '-sets'*}}

cleanupTests
