#=======================================================================
# liberty.test    characteriser procedures and Liberty text
#=======================================================================

package require Tcl 8.6
package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char liberty.tcl]

#-----------------------------------------------------------------------
# Helpers
#-----------------------------------------------------------------------

# ngspice log lines for the arc measures of every load
proc arc_log {args} {
    set values [dict create dr 0.3e-9 sr 1.5e-9 df 0.8e-9 sf 0.7e-9 hi 1.2 lo 0.0 hn 1.19 \
                    er 12e-15 ef -9e-15]
    set values [dict merge $values $args]
    set lines {}
    for {set k 0} {$k < [llength $egal::liberty::loads]} {incr k} {
        dict for {name value} $values {
            lappend lines [format "%-20s=  %s" $name$k $value]
        }
    }
    return [join $lines \n]
}

# figures of a two-state cell whose states give the delays first and second
proc two_states {first second} {
    set row0 [lrepeat [llength $egal::liberty::loads] [dict create rise_delay $first rise_energy 10.0]]
    set row1 [lrepeat [llength $egal::liberty::loads] [dict create rise_delay $second rise_energy 20.0]]
    set figures [dict create cell egal_buf point [dict create slew $egal::liberty::point_slew]]
    foreach slew $egal::liberty::slews {
        dict set figures arcs Y $slew 0 $row0
        dict set figures arcs Y $slew 1 $row1
    }
    return $figures
}

# figures of every load of one state at the point
proc point_row {rise fall} {
    lrepeat [llength $egal::liberty::loads] [dict create rise_delay $rise fall_delay $fall]
}

# egal_and2 Y_N, raised by states 0, 1 and 2, with the figures of each
# at the point and those of the slowest at every other PC transition
proc and2_figures {delays slowest} {
    set figures [dict create cell egal_and2 point [dict create slew $egal::liberty::point_slew \
        load $egal::liberty::point_load]]
    dict set figures slowest Y_N $slowest
    foreach state {0 1 2} {rise fall} $delays {
        dict set figures arcs Y_N $egal::liberty::point_slew $state [point_row $rise $fall]
    }
    foreach slew $egal::liberty::slews {
        if {$slew == $egal::liberty::point_slew} {
            continue
        }
        foreach state [lsort -unique [dict values $slowest]] {
            dict set figures arcs Y_N $slew $state [point_row 0.5 0.8]
        }
    }
    return $figures
}

# Rise and fall delays (ns) of each state in the stand-in runs. In
# egal_and2 state 1 rises slowest and state 0 falls slowest; in egal_nand3
# Y rises slowest in state 6 and falls slowest in state 2.
set stand_in_delays {
    egal_and2  {rise {0.3 0.5 0.4 0.3}                 fall {0.9 0.8 0.8 0.8}}
    egal_nand3 {rise {0.3 0.3 0.3 0.3 0.3 0.3 0.5 0.4} fall {0.8 0.8 0.9 0.8 0.8 0.8 0.8 0.8}}
}

# ngspice log of one stand-in run of measure; the run named garbled
# prints no dr2
proc stand_in_log {name {garbled {}} {cell egal_and2}} {
    if {$name eq $garbled} {
        return [string map {dr2 xx2} [stand_in_log $name {} $cell]]
    }
    switch -glob -- $name {
        arc_* {
            regexp {^arc_([0-9]+)_} $name -> state
            set delays [dict get $::stand_in_delays $cell]
            return [arc_log dr [lindex [dict get $delays rise] $state]e-9 \
                            df [lindex [dict get $delays fall] $state]e-9]
        }
        leakage_*     {return "leak = 5e-11\nhi = 1.2"}
        capacitance_* {return "charge = -4e-15"}
        default {
            regexp {_([0-9]+)_[0-9.]+$} $name -> state
            set value [egal::cells::evaluate $cell $state]
            return "y = [expr {1.2 * $value}]\nyn = [expr {1.2 * (1 - $value)}]"
        }
    }
}

# measure a cell with every ngspice run replaced by stand_in_log;
# returns the figures and the names of the runs
proc stand_in_measure {{garbled {}} {cell egal_and2}} {
    set ports {Y Y_N}
    foreach input [egal::cells::inputs $cell] {
        lappend ports $input ${input}_N
    }
    set netlist [makeFile ".subckt $cell [join $ports { }] PC VDD VSS\n.ends" stand_in.spice]
    set folder [file join [temporaryDirectory] stand_in]
    rename egal::liberty::run egal::liberty::real_run
    set ::runs {}
    set ::garbled $garbled
    set ::stand_in_cell $cell
    proc egal::liberty::run {folder name deck} {
        lappend ::runs $name
        return [stand_in_log $name $::garbled $::stand_in_cell]
    }
    try {
        set figures [egal::liberty::measure $cell tt $netlist $folder]
    } finally {
        rename egal::liberty::run {}
        rename egal::liberty::real_run egal::liberty::run
        file delete -force $folder
    }
    return [list $figures $::runs]
}

#-----------------------------------------------------------------------
# Arc figures
#-----------------------------------------------------------------------

test liberty-1.1 {arc figures in ns and fJ, fall transition twice 80 to 50 %} -body {
    set first [lindex [egal::liberty::arc_figures [arc_log] 1.2] 0]
    lmap key {rise_delay rise_transition fall_delay fall_transition rise_energy fall_energy} {
        format %.3f [dict get $first $key]
    }
} -result {0.300 1.500 0.800 1.400 12.000 -9.000}

test liberty-1.2 {rising output just under 90 % in evaluate fails} -body {
    egal::liberty::arc_figures [arc_log hi 1.079] 1.2
} -returnCodes error -match glob -result {the rising output reached only 1.079 V*}

test liberty-1.3 {rising output at 90 % passes} -body {
    llength [egal::liberty::arc_figures [arc_log hi 1.08 hn 1.08] 1.2]
} -result 5

test liberty-1.4 {other output just over 10 % fails} -body {
    egal::liberty::arc_figures [arc_log lo 0.121] 1.2
} -returnCodes error -match glob -result {the other output rose to 0.121 V}

test liberty-1.5 {missing measure fails} -body {
    egal::liberty::arc_figures [string map {dr3 xx3} [arc_log]] 1.2
} -returnCodes error -match glob -result {measure 'dr3' is missing*}

test liberty-1.6 {failed measure fails} -body {
    egal::liberty::arc_figures "[arc_log]\nmeasure dr4 failed" 1.2
} -returnCodes error -match glob -result {ngspice reported*}

test liberty-1.7 {arc deck step: ramp/400, never under 2 ps} -body {
    set state [lindex [egal::liberty::states egal_buf] 1]
    lmap slew {0.1 0.47 0.48 0.5} {
        set deck [egal::liberty::arc_deck egal_buf {Y Y_N A A_N PC VDD VSS} header.spice cell.spice $state $slew 1.2]
        lindex [regexp -line -inline {^tran .*$} $deck] 0
    }
} -result {{tran 2e-12 1.13333e-08 0 2e-12} {tran 2e-12 1.25667e-08 0 2e-12} {tran 2e-12 1.26e-08 0 2e-12} {tran 2.08333e-12 1.26667e-08 0 2.08333e-12}}

test liberty-1.8 {rise crossings searched from PC's rise, fall crossings from its fall} -body {
    set state [lindex [egal::liberty::states egal_buf] 1]
    set deck [egal::liberty::arc_deck egal_buf {Y Y_N A A_N PC VDD VSS} header.spice cell.spice $state 1.5 1.2]
    set times [egal::liberty::timing 1.5]
    set found {}
    foreach name {dr0 sr0 df0 sf0} {
        regexp -line "^meas tran $name trig \\S+ val=\\S+ td=(\\S+) \\S+ targ \\S+ val=\\S+ td=(\\S+) " $deck -> trig targ
        lappend found [expr {$trig == $targ}] [format %.3g [expr {$trig * 1e9}]]
    }
    list $found [format %.3g [expr {[dict get $times rise] * 1e9}]] [format %.3g [expr {[dict get $times fall] * 1e9}]]
} -result {{1 2 1 2 1 8.5 1 8.5} 2 8.5}

#-----------------------------------------------------------------------
# Tables
#-----------------------------------------------------------------------

test liberty-2.1 {slowest state, the slower one second} -body {
    lindex [egal::liberty::table [two_states 0.2 0.5] Y rise_delay] 0 0
} -result 0.5

test liberty-2.2 {slowest state, the slower one first} -body {
    lindex [egal::liberty::table [two_states 0.5 0.2] Y rise_delay] 0 0
} -result 0.5

test liberty-2.3 {energy is the mean over the states} -body {
    lindex [egal::liberty::table [two_states 0.5 0.2] Y rise_energy mean] 0 0
} -result 15.0

test liberty-2.4 {output that no state raises fails} -body {
    set figures [two_states 0.5 0.2]
    dict set figures arcs Y_N [dict create]
    foreach slew $egal::liberty::slews {
        dict set figures arcs Y_N $slew [dict create]
    }
    egal::liberty::table $figures Y_N rise_delay
} -returnCodes error -result {no state of egal_buf raises Y_N}

test liberty-2.5 {energy away from the point scaled to the mean over every state} -body {
    set figures [two_states 0.5 0.2]
    foreach slew $egal::liberty::slews {
        if {$slew != $egal::liberty::point_slew} {
            dict unset figures arcs Y $slew 1
            dict set figures arcs Y $slew 0 [lrepeat [llength $egal::liberty::loads] \
                [dict create rise_delay 0.6 rise_energy 12.0]]
        }
    }
    set rows [egal::liberty::table $figures Y rise_energy mean]
    list [lindex $rows 0 0] [lindex $rows [lsearch -real $egal::liberty::slews $egal::liberty::point_slew] 0]
} -result {18.0 15.0}

test liberty-2.6 {state away from the point that is not at the point fails} -body {
    set figures [two_states 0.5 0.2]
    dict set figures arcs Y 0.1 2 [dict get $figures arcs Y 0.1 0]
    egal::liberty::table $figures Y rise_delay
} -returnCodes error -result {state 2 of egal_buf at 0.1 ns is not at the point}

#-----------------------------------------------------------------------
# Constraint runs
#-----------------------------------------------------------------------

test liberty-3.5 {outputs within 10 % of their rails are correct} -body {
    list [egal::liberty::correct "y = 1.081\nyn = 0.119" 1 1.2] \
         [egal::liberty::correct "y = 1.079\nyn = 0.0" 1 1.2] \
         [egal::liberty::correct "y = 0.0\nyn = 1.2" 1 1.2]
} -result {1 0 0}

#-----------------------------------------------------------------------
# Inputs
#-----------------------------------------------------------------------

test liberty-4.1 {unknown corner fails} -body {
    egal::liberty::corner nokit
} -returnCodes error -match glob -result {unknown corner 'nokit'*}

test liberty-4.2 {garbled figures file fails} -setup {
    set path [makeFile "cell egal_buf arcs" figures_garbled.dict]
} -body {
    egal::liberty::load $path
} -returnCodes error -match glob -result {*is garbled}

test liberty-4.3 {missing figures file fails} -body {
    egal::liberty::load [file join [temporaryDirectory] absent.dict]
} -returnCodes error -match glob -result {*not found}

test liberty-4.4 {LEF without SIZE fails} -setup {
    set path [makeFile "MACRO egal_buf\nEND egal_buf" nosize.lef]
} -body {
    egal::liberty::area $path
} -returnCodes error -match glob -result {*has no SIZE}

test liberty-4.5 {area from the LEF} -body {
    format %.3f [egal::liberty::area [file join $root lef egal_buf.lef]]
} -result 27.216

test liberty-4.6 {functions over the true inputs} -body {
    lmap cell {egal_buf egal_and2 egal_or2 egal_xor2} {egal::liberty::function $cell}
} -result {(A) (A&B) (!A&B)|(A&!B)|(A&B) (!A&B)|(A&!B)}

test liberty-4.7 {wrong ports fail} -setup {
    set path [makeFile ".subckt egal_buf Y Y_N A PC VDD VSS\n.ends" ports.spice]
} -body {
    egal::liberty::ports $path egal_buf
} -returnCodes error -match glob -result {cell 'egal_buf' has *}

test liberty-4.8 {figures file without the slowest states fails} -setup {
    set path [makeFile "cell egal_buf corner tt arcs {} point {slew 5 load 0.005}" figures_old.dict]
} -body {
    egal::liberty::load $path
} -returnCodes error -match glob -result {*is garbled}

test liberty-4.9 {function of egal_nand3, the seven states in which Y is high} -body {
    egal::liberty::function egal_nand3
} -result {(!A&!B&!C)|(!A&!B&C)|(!A&B&!C)|(!A&B&C)|(A&!B&!C)|(A&!B&C)|(A&B&!C)}

#-----------------------------------------------------------------------
# Slowest state
#-----------------------------------------------------------------------

test liberty-5.1 {slowest rise, the slower state first} -body {
    set point [dict create 0 [point_row 0.7 0.8] 1 [point_row 0.6 0.8] 2 [point_row 0.5 0.8]]
    egal::liberty::slowest $point {0 1 2} rise_delay
} -result 0

test liberty-5.2 {slowest rise, the slower state last} -body {
    set point [dict create 0 [point_row 0.5 0.8] 1 [point_row 0.6 0.8] 2 [point_row 0.7 0.8]]
    egal::liberty::slowest $point {0 1 2} rise_delay
} -result 2

test liberty-5.3 {slowest fall picked apart from the rise} -body {
    set point [dict create 0 [point_row 0.5 0.9] 1 [point_row 0.7 0.8] 2 [point_row 0.6 0.8]]
    list [egal::liberty::slowest $point {0 1 2} rise_delay] [egal::liberty::slowest $point {0 1 2} fall_delay]
} -result {1 0}

test liberty-5.4 {only the point's load decides} -body {
    set row [point_row 0.5 0.8]
    lset row 4 [dict replace [lindex $row 4] rise_delay 0.9]
    set point [dict create 0 $row 1 [point_row 0.6 0.8]]
    egal::liberty::slowest $point {0 1} rise_delay
} -result 1

test liberty-5.5 {a tie goes to the lowest state number} -body {
    set point [dict create 2 [point_row 0.6 0.8] 1 [point_row 0.6 0.8] 0 [point_row 0.5 0.8]]
    egal::liberty::slowest $point {0 1 2} rise_delay
} -result 1

test liberty-5.6 {a state missing at the point fails} -body {
    set point [dict create 0 [point_row 0.5 0.8] 2 [point_row 0.7 0.8]]
    egal::liberty::slowest $point {0 1 2} rise_delay
} -returnCodes error -result {state 1 is missing at the point}

test liberty-5.7 {an unparsed figure at the point fails} -body {
    set row [point_row 0.9 0.8]
    lset row 2 [dict replace [lindex $row 2] rise_delay nan]
    set point [dict create 0 [point_row 0.5 0.8] 1 $row]
    egal::liberty::slowest $point {0 1} rise_delay
} -returnCodes error -result {state 1 has rise_delay 'nan' at the point}

test liberty-5.8 {a figure missing at the point fails} -body {
    set point [dict create 0 [point_row 0.5 0.8] 1 [lrange [point_row 0.7 0.8] 0 3]]
    egal::liberty::slowest $point {0 1} rise_delay
} -returnCodes error -result {state 1 has no rise_delay at the point}

test liberty-5.9 {a state that does not raise the output fails} -body {
    set point [dict create 0 [point_row 0.5 0.8] 3 [point_row 0.7 0.8]]
    egal::liberty::slowest $point {0} rise_delay
} -returnCodes error -result {state 3 at the point does not raise this output}

test liberty-5.10 {no state to pick from fails} -body {
    egal::liberty::slowest {} {} rise_delay
} -returnCodes error -result {no state to pick from}

test liberty-5.11 {recorded slowest states that follow from the point pass} -body {
    egal::liberty::check_slowest [and2_figures {0.5 0.9 0.7 0.8 0.6 0.8} {rise 1 fall 0}] Y_N
} -result {}

test liberty-5.12 {a recorded slowest rise that the point contradicts fails} -body {
    egal::liberty::check_slowest [and2_figures {0.5 0.9 0.7 0.8 0.6 0.8} {rise 2 fall 0}] Y_N
} -returnCodes error -result {egal_and2 Y_N: the slowest rise at the point is state 1, the figures name 2}

test liberty-5.13 {a full table of a state that is not the slowest fails} -body {
    set figures [and2_figures {0.5 0.9 0.7 0.8 0.6 0.8} {rise 1 fall 0}]
    dict set figures arcs Y_N 150 2 [point_row 0.5 0.8]
    egal::liberty::check_slowest $figures Y_N
} -returnCodes error -result {egal_and2 Y_N at 150 ns holds states {0 1 2}, not the slowest {0 1}}

test liberty-5.14 {a full table missing for a slowest state fails} -body {
    set figures [and2_figures {0.5 0.9 0.7 0.8 0.6 0.8} {rise 1 fall 0}]
    dict unset figures arcs Y_N 0.1 0
    egal::liberty::check_slowest $figures Y_N
} -returnCodes error -result {egal_and2 Y_N at 0.1 ns holds states {1}, not the slowest {0 1}}

test liberty-5.15 {measure runs every state at the point and the slowest alone elsewhere} -body {
    lassign [stand_in_measure] figures runs
    set arcs [lsearch -all -inline $runs arc_*]
    list [dict get $figures slowest] [llength $arcs] \
        [lsort [lsearch -all -inline $arcs arc_*_$egal::liberty::point_slew]] \
        [lsort -unique [lmap name $arcs {regsub {_[0-9.]+$} $name {}}]]
} -result {{Y {rise 3 fall 3} Y_N {rise 1 fall 0}} 22 {arc_0_5 arc_1_5 arc_2_5 arc_3_5} {arc_0 arc_1 arc_2 arc_3}}

test liberty-5.16 {measure keeps every state at the point and its figures write a library} -body {
    lassign [stand_in_measure] figures runs
    dict set figures area 1.0
    set text [egal::liberty::library tt [list $figures]]
    list [lsort [dict keys [dict get $figures arcs Y_N $egal::liberty::point_slew]]] \
        [lsort [dict keys [dict get $figures arcs Y_N 0.1]]] [regexp {cell \(egal_and2\)} $text]
} -result {{0 1 2} {0 1} 1}

test liberty-5.17 {measure fails on an unparsed run at the point} -body {
    stand_in_measure arc_2_$egal::liberty::point_slew
} -returnCodes error -result {measure 'dr2' is missing from the ngspice log}

#-----------------------------------------------------------------------
# Three inputs
#-----------------------------------------------------------------------

test liberty-6.1 {egal_nand3: eight states at the point, the slowest of Y and Y_N elsewhere} -body {
    lassign [stand_in_measure {} egal_nand3] figures runs
    set arcs [lsearch -all -inline $runs arc_*]
    list [dict get $figures slowest] [llength $arcs] \
        [lsort [dict keys [dict get $figures arcs Y $egal::liberty::point_slew]]] \
        [lsort [dict keys [dict get $figures arcs Y 0.1]]] [dict keys [dict get $figures arcs Y_N 0.1]]
} -result {{Y {rise 6 fall 2} Y_N {rise 7 fall 7}} 26 {0 1 2 3 4 5 6} {2 6} 7}

test liberty-6.2 {egal_nand3 Liberty: latch, eight leakage states and every rail} -body {
    lassign [stand_in_measure {} egal_nand3] figures
    dict set figures area 1.0
    set text [egal::liberty::library tt [list $figures]]
    regexp {latch \(IQ, IQN\) \{\s*enable : "([^"]*)";\s*data_in : "([^"]*)";} $text -> enable data
    list $enable $data [regexp -all -inline {when : "[^"]*"} $text] \
        [lmap {- pin} [regexp -all -inline {pin \((\w+)\)} $text] {set pin}]
} -result {!PC (!A&!B&!C)|(!A&!B&C)|(!A&B&!C)|(!A&B&C)|(A&!B&!C)|(A&!B&C)|(A&B&!C) {{when : "PC&!A&A_N&!B&B_N&!C&C_N"} {when : "PC&!A&A_N&!B&B_N&C&!C_N"} {when : "PC&!A&A_N&B&!B_N&!C&C_N"} {when : "PC&!A&A_N&B&!B_N&C&!C_N"} {when : "PC&A&!A_N&!B&B_N&!C&C_N"} {when : "PC&A&!A_N&!B&B_N&C&!C_N"} {when : "PC&A&!A_N&B&!B_N&!C&C_N"} {when : "PC&A&!A_N&B&!B_N&C&!C_N"}} {PC A A_N B B_N C C_N Y Y_N}}

test liberty-6.3 {egal_nand3 with a garbled run at the point fails} -body {
    stand_in_measure arc_7_$egal::liberty::point_slew egal_nand3
} -returnCodes error -result {measure 'dr2' is missing from the ngspice log}

cleanupTests
