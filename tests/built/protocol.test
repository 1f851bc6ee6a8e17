#=======================================================================
# protocol.test    four-phase protocol checks of the Liberty
#=======================================================================

package require tcltest 2
namespace import ::tcltest::*

set root   [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set script [file join $root char protocol.tcl]
set cases  [file join $root tests cases protocol]
source $script

#-----------------------------------------------------------------------
# Helpers
#-----------------------------------------------------------------------

proc fixture {name} {
    file join $::cases $name
}

proc slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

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

# the small Liberty with one replacement, in a folder of its own under
# the name of the tt library
proc variant {from to} {
    set folder [makeDirectory variant]
    set text [slurp [fixture small.lib]]
    if {[string first $from $text] < 0} {
        error "'$from' is not in small.lib"
    }
    set handle [open [file join $folder egal_tt_1p20V_27C.lib] w]
    puts -nonewline $handle [string map [list $from $to] $text]
    close $handle
    return $folder
}

proc small {} {
    egal::protocol::library [fixture small.lib]
}

# figures of the fall log with one line replaced
proc fall_log {from to} {
    set text [slurp [fixture fall.log]]
    if {[string first $from $text] < 0} {
        error "'$from' is not in fall.log"
    }
    egal::protocol::figures [string map [list $from $to] $text] 2 1
}

#-----------------------------------------------------------------------
# Liberty reading
#-----------------------------------------------------------------------

test liberty-1 {groups of one kind, nested ones left inside} -body {
    set text {a (x) { b (y) { c : 1; } } d : 2; a (z) { } e (w) { a (v) { } }}
    lmap {name body} [egal::protocol::groups $text a] {set name}
} -result {x z}

test liberty-2 {a comment with braces is no group} -body {
    egal::protocol::groups "/* a (q) \{ */ a (x) \{ k : 1; \}" a
} -result {x { k : 1; }}

test liberty-3 {an unmatched brace fails} -body {
    egal::protocol::groups "cell (a) \{ pin (b) \{ \}" cell
} -returnCodes error -result "Liberty text has an unmatched '\{'"

test liberty-4 {attribute of the group itself, not of a nested one} -body {
    egal::protocol::attribute { timing () { related_pin : "B"; } related_pin : "PC"; } related_pin
} -result PC

test liberty-5 {templates and their indices} -body {
    dict get [small] templates
} -result {egal_delay {index_1 {1.5 15.0} index_2 {0.005 0.01}} egal_constraint {index_1 {1.5 15.0}} egal_energy {index_1 {1.5 15.0} index_2 {0.005 0.01}}}

test liberty-6 {delay entry at a grid point} -body {
    set table [egal::protocol::table [small] egal_and2 Y {timing combinational cell_fall}]
    list [egal::protocol::lookup $table 15 0.01] [egal::protocol::lookup $table 1.5 0.005]
} -result {1.0 0.58}

test liberty-7 {constraint entry, setup told apart from hold} -body {
    set library [small]
    list [egal::protocol::lookup [egal::protocol::table $library egal_and2 A {timing setup_rising rise_constraint}] 15] \
         [egal::protocol::lookup [egal::protocol::table $library egal_and2 A {timing hold_rising fall_constraint}] 15]
} -result {-12.5 -12.25}

test liberty-8 {energy entry on one line of values} -body {
    egal::protocol::lookup [egal::protocol::table [small] egal_and2 Y_N {internal_power fall_power}] 15 0.01
} -result -0.012

test liberty-9 {a point off the index fails} -body {
    egal::protocol::lookup [egal::protocol::table [small] egal_and2 Y {timing combinational cell_rise}] 15 0.0101
} -returnCodes error -result {0.0101 is not a point of the index (0.005 0.01)}

test liberty-10 {a table that is not there fails} -body {
    egal::protocol::table [small] egal_and2 Y_N {timing combinational cell_rise}
} -returnCodes error -result {egal_and2 pin Y_N has 0 tables for 'timing combinational cell_rise', expected one}

test liberty-11 {a garbled value fails} -body {
    set folder [variant {"0.70, 1.0"} {"0.70, 1.O"}]
    egal::protocol::table [egal::protocol::library [file join $folder egal_tt_1p20V_27C.lib]] \
        egal_and2 Y {timing combinational cell_fall}
} -returnCodes error -result {Liberty value '1.O' is not a number}

test liberty-12 {a short row fails} -body {
    set folder [variant {"0.70, 1.0"} {"0.70"}]
    set table [egal::protocol::table [egal::protocol::library [file join $folder egal_tt_1p20V_27C.lib]] \
        egal_and2 Y {timing combinational cell_fall}]
    egal::protocol::lookup $table 15 0.01
} -returnCodes error -result {table does not match its index}

test liberty-13 {a missing file fails} -body {
    egal::protocol::library [file join [temporaryDirectory] none.lib]
} -returnCodes error -match glob -result {Liberty '*none.lib' cannot be read}

test liberty-14 {function of the latch, evaluated} -body {
    set function [egal::protocol::function [small] egal_and2]
    list $function [lmap values {{A 0 B 0} {A 0 B 1} {A 1 B 0} {A 1 B 1}} {
        egal::protocol::function_value $function $values
    }] [egal::protocol::function_value {(!A&B)|(A&!B)} {A 1 B 1}]
} -result {(A&B) {0 0 0 1} 0}

test liberty-15 {a function with a foreign operator fails} -body {
    egal::protocol::function_value {A+B} {A 1 B 1}
} -returnCodes error -result {function 'A+B' is not a plain Liberty expression}

#-----------------------------------------------------------------------
# Limits
#-----------------------------------------------------------------------

test limit-1 {fall arc inside 5 % passes, just past fails} -body {
    list [egal::protocol::within 1.0499 1.0 0.05 0.002] [egal::protocol::within 1.0501 1.0 0.05 0.002] \
         [egal::protocol::within 0.9501 1.0 0.05 0.002] [egal::protocol::within 0.9499 1.0 0.05 0.002]
} -result {1 0 1 0}

test limit-2 {on a short arc the 2 ps floor decides} -body {
    list [egal::protocol::within 0.0219 0.02 0.05 0.002] [egal::protocol::within 0.0221 0.02 0.05 0.002]
} -result {1 0}

test limit-3 {outputs within 10 % of VPC pass, just past fails} -body {
    list [egal::protocol::settled 1.081 0.119 1 1.2] [egal::protocol::settled 1.079 0.0 1 1.2] \
         [egal::protocol::settled 0.0 1.2 1 1.2] [egal::protocol::settled 0.121 1.2 0 1.2]
} -result {1 0 0 0}

test limit-4 {setup at the characteriser's cap, and just off it} -body {
    list [egal::protocol::at_cap -12.500000000000002 15] [egal::protocol::at_cap -12.5 15] \
         [egal::protocol::at_cap -12.498 15] [egal::protocol::at_cap -1.25 1.5]
} -result {1 1 0 1}

test limit-5 {hold at PC reaching VPC passes, just past fails} -body {
    list [egal::protocol::hold_in_protocol -12.5 15] [egal::protocol::hold_in_protocol 12.5 15] \
         [egal::protocol::hold_in_protocol 12.5001 15] [egal::protocol::hold_in_protocol 12.51 15]
} -result {1 1 1 0}

test limit-6 {hold just past the five printed digits fails} -body {
    list [egal::protocol::hold_in_protocol 12.50012 15] [egal::protocol::hold_in_protocol 12.50013 15]
} -result {1 0}

test limit-7 {Liberty cycle energy, weighted by the rising output} -body {
    format %.4f [egal::protocol::cycle_energy 0.019 -0.0114 0.0194 -0.0114 1 3]
} -result 7.9000

test limit-8 {energy inside 25 % passes, just past fails} -body {
    list [egal::protocol::within 6.77 5.42 0.25] [egal::protocol::within 6.78 5.42 0.25] \
         [egal::protocol::within 4.07 5.42 0.25] [egal::protocol::within 4.06 5.42 0.25]
} -result {1 0 1 0}

test limit-9 {energy twice or half the bench, or a swapped fall sign, fails} -body {
    set bench 5.42
    set doubled [egal::protocol::cycle_energy 0.0106 -0.0 0.0106 -0.0 1 3]
    set halved [expr {$bench / 2}]
    set swapped [egal::protocol::cycle_energy 0.0152 0.0098 0.0152 0.0098 1 3]
    lmap value [list $doubled $halved $swapped [expr {-$bench}]] {
        egal::protocol::within $value $bench 0.25
    }
} -result {0 0 0 0}

test limit-10 {flip: outputs off the rails disturb} -body {
    lrange [egal::protocol::disturbed {y 0.0 y_n 1.2 charge 27.0} {y 1.2 y_n 0.0 charge 27.0} 1 1.2] 0 1
} -result {1 1}

test limit-11 {flip: charge just past half again disturbs, just under does not} -body {
    list [lindex [egal::protocol::disturbed {y 1.2 y_n 0.0 charge 40.6} {y 1.2 y_n 0.0 charge 27.0} 1 1.2] 0] \
         [lindex [egal::protocol::disturbed {y 1.2 y_n 0.0 charge 40.4} {y 1.2 y_n 0.0 charge 27.0} 1 1.2] 0]
} -result {1 0}

#-----------------------------------------------------------------------
# Worst of several states
#-----------------------------------------------------------------------

test worst-1 {larger value picked, larger first} -body {
    egal::protocol::worst {{0.9980 3} {0.9964 1}}
} -result {0.9980 3}

test worst-2 {larger value picked, larger last} -body {
    egal::protocol::worst {{0.9964 1} {0.9958 2} {0.9980 0}}
} -result {0.9980 0}

test worst-3 {equal values keep the first state} -body {
    egal::protocol::worst {{1.0 2} {1.0 1}}
} -result {1.0 2}

test worst-4 {nothing to pick from fails} -body {
    egal::protocol::worst {}
} -returnCodes error -result {no values to pick from}

#-----------------------------------------------------------------------
# Decks and logs
#-----------------------------------------------------------------------

test deck-1 {quarters of the 15 ns period} -body {
    set times [egal::protocol::period 15]
    lmap key {quarter evaluate hold recover sample middle} {
        format %.4g [expr {[dict get $times $key] * 1e9}]
    }
} -result {25 26 51 76 63.5 38.5}

test deck-2 {rail edges centred on their times} -body {
    egal::protocol::rail Va a_0 {13.5e-9 1 51e-9 0} 1.2
} -result {Va a_0 0 PWL( 0 0 1.345e-08 0 1.355e-08 1.2 5.095e-08 1.2 5.105e-08 0 )}

test deck-3 {a flipped pair: true rail down, complement up, at one time} -body {
    list [egal::protocol::rail Vb b_1 {13.5e-9 1 56e-9 0} 1.2] [egal::protocol::rail Vb_n b_n_1 {56e-9 1 76e-9 0} 1.2]
} -result {{Vb b_1 0 PWL( 0 0 1.345e-08 0 1.355e-08 1.2 5.595e-08 1.2 5.605e-08 0 )} {Vb_n b_n_1 0 PWL( 0 0 5.595e-08 0 5.605e-08 1.2 7.595e-08 1.2 7.605e-08 0 )}}

test deck-4 {fall deck measures the rising output of each instance from PC's fall} -body {
    set times [egal::protocol::period 15]
    set instances [list [dict create rails {A_N {1 1 2 0}} loads {Y_N 0.01 Y 0.0005}] \
                        [dict create rails {A {1 1 2 0}} loads {Y 0.01 Y_N 0.0005}]]
    set deck [egal::protocol::deck test header.spice cell.spice egal_buf {Y Y_N A A_N PC VDD VSS} \
        $times 1.2 $instances {Y_N Y}]
    lmap line [split $deck \n] {
        if {![regexp {^(X|meas tran df|C)} $line]} continue
        set line
    }
} -result {{X0 y_0 y_n_0 a_0 a_n_0 pc_0 vdd_0 0 egal_buf} {Cy_n_0 y_n_0 0 0.01p} {Cy_0 y_0 0 0.0005p} {X1 y_1 y_n_1 a_1 a_n_1 pc_1 vdd_1 0 egal_buf} {Cy_1 y_1 0 0.01p} {Cy_n_1 y_n_1 0 0.0005p} {meas tran df0 trig v(pc_0) val=0.6 td=7.6e-08 fall=1 targ v(y_n_0) val=0.6 td=7.6e-08 fall=1} {meas tran df1 trig v(pc_1) val=0.6 td=7.6e-08 fall=1 targ v(y_1) val=0.6 td=7.6e-08 fall=1}}

test log-1 {figures of a fall log in ns, fJ and fC} -body {
    lmap row [egal::protocol::figures [slurp [fixture fall.log]] 2 1] {
        lmap key {y y_n energy charge delay transition} {format %.4f [dict get $row $key]}
    }
} -result {{-0.0000 1.2000 19.4186 28.1388 0.9964 16.7056} {1.2000 -0.0000 18.9441 28.1539 0.9977 16.7073}}

test log-2 {a missing measure fails} -body {
    fall_log "sf1                 =  8.353650e-09 targ=  7.737270e-08 trig=  6.902000e-08\n" ""
} -returnCodes error -result {measure 'sf1' is missing from the ngspice log}

test log-3 {a garbled value fails} -body {
    fall_log "df0                 =  9.964000e-10" "df0                 =  9.96x000e-10"
} -returnCodes error -result {measure 'df0' is not a number: '9.96x000e-10'}

test log-4 {a failed measure anywhere in the log fails} -body {
    fall_log "bench done" "meas tran df2 trig v(pc_2) val=0.6 fall=1 failed!\nbench done"
} -returnCodes error -match glob -result {ngspice reported: *failed!}

test log-5 {an empty log fails} -body {
    egal::protocol::figures "" 1
} -returnCodes error -result {measure 'y0' is missing from the ngspice log}

test log-6 {bench output read for Eav} -body {
    egal::protocol::bench_energy [slurp [fixture bench.log]]
} -result 5.42105

test log-7 {bench output with output errors fails} -body {
    egal::protocol::bench_energy [string map {"output_errors = 0" "output_errors = 3"} [slurp [fixture bench.log]]]
} -returnCodes error -result {energy bench saw 3 output errors}

test log-8 {bench output without Eav fails} -body {
    egal::protocol::bench_energy [string map {"eav_fj = 5.42105" "eav_fj = nan"} [slurp [fixture bench.log]]]
} -returnCodes error -result {measure 'eav_fj' is not a number: 'nan'}

test log-9 {an ngspice run that stops early fails} -body {
    set folder [makeDirectory truncated]
    egal::protocol::simulate $folder truncated [slurp [fixture truncated.sp]] 1
} -returnCodes error -match glob -result {ngspice stopped before the end of *truncated.sp*}

test log-10 {an ngspice run with a failed measure fails} -body {
    set folder [makeDirectory failed]
    egal::protocol::simulate $folder failed [slurp [fixture failed_measure.sp]] 1 1
} -returnCodes error -match glob -result {ngspice reported: *}

#-----------------------------------------------------------------------
# Command line, unreadable inputs
#-----------------------------------------------------------------------

test line-1 {a missing Liberty exits 1} -body {
    lassign [run -lib [file join [temporaryDirectory] nolib] -dir [makeDirectory scratch] fall] status out message
    list $status $out $message
} -match glob -result {1 {} {protocol.tcl: Liberty '*nolib/egal_tt_1p20V_27C.lib' cannot be read}}

test line-2 {a missing netlist exits 1} -body {
    lassign [run -netlists [file join [temporaryDirectory] nonet] -dir [makeDirectory scratch] fall] status out message
    list $status $message
} -match glob -result {1 {protocol.tcl: netlist '*nonet/egal_and2.spice' cannot be read}}

test line-3 {a garbled Liberty exits 1} -body {
    set folder [variant "    pin (Y_N) \{" "    pin (Y_N) \{ \{"]
    lassign [run -lib $folder -dir [makeDirectory scratch] fall] status out message
    list $status $message
} -result [list 1 "protocol.tcl: Liberty text has an unmatched '\{'"]

test line-4 {a Liberty of another voltage exits 1} -body {
    set folder [variant "nom_voltage : 1.2;" "nom_voltage : 1.08;"]
    lassign [run -lib $folder -dir [makeDirectory scratch] energy] status out message
    list $status $message
} -match glob -result {1 {protocol.tcl: '*' is for 1.08 V, corner tt is 1.2 V}}

test line-5 {an unknown check exits 1} -body {
    lassign [run timing] status out message
    list $status $message
} -result {1 {protocol.tcl: usage: protocol.tcl ?-lib FOLDER? ?-netlists FOLDER? ?-dir FOLDER? ?setup|hold|flip|fall|energy ...?}}

test line-6 {a failing comparison exits 1 with a FAIL line} -body {
    set folder [variant {"0.70, 1.0"} {"0.70, 1.06"}]
    lassign [run -lib $folder -dir [makeDirectory small] fall] status out message
    list $status [regexp {fall +egal_and2 Y cell_fall +[0-9.]+ ns \(state 3\) +1\.0600 ns +FAIL} $out]
} -result {1 1}

#-----------------------------------------------------------------------
# Built library
#-----------------------------------------------------------------------

# One run of every check on lib and build/extracted; the tests
# below read its lines.
set built [run -lib [file join $root lib] -dir [makeDirectory protocol]]
lassign $built status output message

proc lines {check} {
    lmap line [split $::output \n] {
        if {[lindex $line 0] ne $check} continue
        set line
    }
}

# lines each check should print: setup and late per true rail and state
# in which it rises, hold per rail and per state at both corners
proc expected {check} {
    set count 0
    foreach cell [dict keys $egal::cells::functions] {
        set inputs [egal::cells::inputs $cell]
        set states [egal::liberty::states $cell]
        switch -- $check {
            setup {
                foreach input $inputs {
                    foreach state $states {
                        incr count [dict get [lindex $state 1] $input]
                    }
                }
            }
            hold {
                incr count [expr {2 * ([llength $inputs] + [llength $states])}]
            }
        }
    }
    return $count
}

# lines of a check whose verdict is not the one expected
proc other {check verdict} {
    lmap line [lines $check] {
        if {[regexp " $verdict\[a-z \]*\$" $line]} continue
        set line
    }
}

test built-1 {every check ran without an error} -body {
    set message
} -result {}

test built-2 {setup at the Liberty value holds for every rail and state} -body {
    list [expr {[llength [lines setup]] == [expected setup]}] [other setup PASS]
} -result {1 {}}

test built-3 {the late arrival is reported for every rail and state} -body {
    list [expr {[llength [lines late]] == [expected setup]}] [other late INFO]
} -result {1 {}}

test built-4 {null at VPC holds in every state at tt and ss, and the Liberty hold is in time} -body {
    list [expr {[llength [lines hold]] == [expected hold]}] [other hold PASS]
} -result {1 {}}

test built-5 {a flip of pair B in hold disturbs egal_and2} -body {
    list [llength [lines flip]] [other flip PASS]
} -result {1 {}}

test built-6 {PC-fall arc of egal_and2 agrees with the Liberty} -body {
    list [llength [lines fall]] [other fall PASS]
} -result {4 {}}

test built-7 {Liberty energy per cycle agrees with the energy bench} -body {
    list [llength [lines energy]] [other energy PASS]
} -result {1 {}}

test built-8 {the exit status follows the verdicts} -body {
    expr {$status == ([string first FAIL $output] >= 0)}
} -result 1

cleanupTests
