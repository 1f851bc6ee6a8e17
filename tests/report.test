#=======================================================================
# report.test    doc/results.rst from the corner runs and signoff
#=======================================================================

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases report]
source [file join $root char report.tcl]

proc row {family cell ned {temp 27} {eav 4.0} {errors 0} {process tt}} {
    list $family $cell $process 1.2 $temp 10 - $eav $ned 0.5 $errors
}

set limits {egal_and2 {ned 10 errors 0}}

#-----------------------------------------------------------------------
# Inputs
#-----------------------------------------------------------------------

test signoff-1 {verdict, area and worst figures of a cell} -body {
    set figures [egal::report::signoff_figures [file join $cases report.json] egal_and2]
    list [dict get $figures verdict] [dict get $figures egal_and2]
} -result {OPEN {area 58.0608 ned 2.21132 errors 0.0}}

test signoff-2 {a partial run fails} -body {
    egal::report::signoff_figures [file join $cases partial.json] egal_and2
} -returnCodes error -match glob -result {*partial.json: a partial signoff run holds no spec figures; run make first}

test signoff-3 {a missing figure fails} -body {
    egal::report::signoff_figures [file join $cases no_area.json] egal_and2
} -returnCodes error -match glob -result {*no_area.json: no figure egal_and2.area_um2}

test signoff-4 {a garbled report fails} -body {
    egal::report::signoff_figures [file join $cases garbled.json] egal_and2
} -returnCodes error -match glob -result *

test signoff-5 {a missing report fails} -body {
    egal::report::signoff_figures [file join $cases nothing.json] egal_and2
} -returnCodes error -match glob -result {*nothing.json: no such signoff report}

test lef-1 {the kit cell's area, not its neighbour's} -body {
    dict map {cell area} [egal::report::kit_areas [file join $cases kit.lef] {sg13g2_and2_1 sg13g2_and2_2}] {
        format %.4f $area
    }
} -result {sg13g2_and2_1 9.0720 sg13g2_and2_2 10.8864}

test lef-2 {a cell missing from the LEF fails} -body {
    egal::report::kit_areas [file join $cases kit.lef] sg13g2_nokit_1
} -returnCodes error -match glob -result {*kit.lef: no SIZE of sg13g2_nokit_1}

#-----------------------------------------------------------------------
# Tables
#-----------------------------------------------------------------------

test table-1 {columns as wide as their widest entry, an empty entry escaped} -body {
    egal::report::table {{Cell "%NED"}} {{egal_and2 1.50} {egal_buf ""}}
} -result "=========  ====\nCell       %NED\n=========  ====\negal_and2  1.50\negal_buf   \\\n=========  ===="

test table-2 {a row with a missing column fails} -body {
    egal::report::table {{Cell "%NED"}} {{egal_and2}}
} -returnCodes error -result {table row 'egal_and2' has 1 columns, expected 2}

test heading-1 {the underline is as long as the title} -body {
    egal::report::heading "3 Nominal corners against sign-off"
} -result {{3 Nominal corners against sign-off} ================================== {}}

test energy-1 {the kit cell's figures at the same point, and a miss just past 10 %NED} -body {
    set rows [list [row egal egal_and2 10.001] [row kit sg13g2_and2_1 95.0 27 5.5] \
        [row egal egal_and2 10.0 125] [row kit sg13g2_and2_1 90.0 125 6.0]]
    egal::report::energy_rows $rows egal_and2 sg13g2_and2_1 $limits
} -result {{tt 1.20 27 10 4.000 10.00 0.50 0 missed 5.500 95.0 0.5} {tt 1.20 125 10 4.000 10.00 0.50 0 met 6.000 90.0 0.5}}

test energy-2 {an output error is a miss} -body {
    lindex [egal::report::energy_rows [list [row egal egal_and2 1.0 27 4.0 1] [row kit sg13g2_and2_1 95.0]] \
        egal_and2 sg13g2_and2_1 $limits] 0 8
} -result missed

test energy-3 {a point with no kit run fails} -body {
    egal::report::energy_rows [list [row egal egal_and2 1.0]] egal_and2 sg13g2_and2_1 $limits
} -returnCodes error -result {no sg13g2_and2_1 run at tt 1.2 V 27 C 10 MHz}

test worst-1 {the greatest %NED to 125 C and at 150 C, greater first} -body {
    egal::report::worst_points [list [row egal egal_and2 3.0 -40] [row egal egal_and2 2.0 125] \
        [row egal egal_and2 5.0 150] [row egal egal_and2 4.0 150]] egal_and2
} -result {rated {3.0 {tt 1.20 -40 10}} hot {5.0 {tt 1.20 150 10}}}

test worst-2 {the greatest %NED to 125 C and at 150 C, greater last} -body {
    egal::report::worst_points [list [row egal egal_and2 2.0 125] [row egal egal_and2 3.0 -40] \
        [row egal egal_and2 4.0 150] [row egal egal_and2 5.0 150]] egal_and2
} -result {rated {3.0 {tt 1.20 -40 10}} hot {5.0 {tt 1.20 150 10}}}

test worst-3 {a cell with no 150 C point fails} -body {
    egal::report::worst_points [list [row egal egal_and2 2.0 125]] egal_and2
} -returnCodes error -result {no hot points of egal_and2}

#-----------------------------------------------------------------------
# Document
#-----------------------------------------------------------------------

# every drawn cell at 27 and 150 C with its kit cell, and two seeds;
# egal_or2 at 150 C just past the specification's 10 %NED
proc small_points {path} {
    set rows {}
    foreach cell [egal::cells::names] {
        set kit [egal::kitcell::nearest $cell]
        foreach temp {27 150} {
            set ned [expr {$cell eq "egal_or2" && $temp == 150 ? 10.5 : 1.5}]
            lappend rows [row egal $cell $ned $temp 4.0] [row kit $kit 95.0 $temp 6.0]
        }
        lappend rows [list mismatch $cell ff 1.2 125 1 1 4.0 8.0 3.0 0] [list mismatch $cell ff 1.2 125 1 2 4.0 12.0 4.0 0]
    }
    egal::corners::write_points $path $rows "corners.tcl of a test"
    return $path
}

test write-1 {every section, a table a cell and the missed point} -body {
    set points [small_points [file join [temporaryDirectory] small_points.txt]]
    set signoff [dict create verdict OPEN time "2026-12-21 00:00 UTC"]
    foreach cell [egal::cells::names] {
        dict set signoff $cell [dict create area 58.0 ned 1.5 errors 0.0]
    }
    set areas [dict create]
    foreach cell [egal::cells::names] {
        dict set areas [egal::kitcell::nearest $cell] 9.0
    }
    set out [file join [temporaryDirectory] results.rst]
    egal::report::write $out $points $signoff $areas
    set text [egal::spice::read_text $out results]
    set tables [lmap cell [egal::cells::names] {
        regexp -line "^2\\.\[0-9\]+ $cell beside [egal::kitcell::nearest $cell]\$" $text
    }]
    list [regexp -all -line {^[1-7] [A-Z]} $text] [expr {[lsort -unique $tables] eq 1}] \
        [regexp -all -line {  missed  } $text] [regexp {egal_or2 +1\.50  tt 1\.20 27 10 +10\.50} $text] \
        [regexp -line {^egal_and2 +ff +1\.20  125 +1 +2 +10\.00 +2\.00 +8\.00 +12\.00 +2 +0$} $text]
} -cleanup {
    file delete $points $out
} -result {7 1 1 1 1}

test write-2 {a points file without mismatch runs fails} -body {
    set path [file join [temporaryDirectory] no_mismatch.txt]
    egal::corners::write_points $path [lsearch -all -inline -not -index 0 \
        [lindex [egal::corners::read_points [small_points $path]] 1] mismatch] "corners.tcl of a test"
    set signoff [dict create verdict OPEN time now]
    foreach cell [egal::cells::names] {
        dict set signoff $cell {area 1 ned 1 errors 0}
    }
    egal::report::write [file join [temporaryDirectory] results.rst] $path $signoff {}
} -cleanup {
    file delete $path [file join [temporaryDirectory] results.rst]
} -returnCodes error -match glob -result {*no_mismatch.txt: no mismatch points}

cleanupTests
