#=======================================================================
# block_gates.test    per-gate bench of the routed block
#=======================================================================

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases gates]
source [file join $root char block_gates.tcl]

proc gates {args} {
    global root
    set status [catch {exec tclsh [file join $root char block_gates.tcl] {*}$args 2>@1} output]
    list $status $output
}

#-----------------------------------------------------------------------
# Loads file
#-----------------------------------------------------------------------

test loads-1 {gates read in fF and kept in F} -body {
    set gates [egal::gates::read_loads [file join $cases loads.txt]]
    set one [lindex $gates 0]
    list [llength $gates] [dict get $one gate] [dict get $one phase] \
        [format %.3g [dict get $one loads y]] [format %.3g [lindex [dict get $one loads y_pc] 1]] \
        [format %.3g [dict get [lindex $gates 1] loads y]]
} -result {2 x_one 0 1.97e-15 7.2e-16 -5e-17}

test loads-2 {a line with four loads fails} -body {
    egal::gates::read_loads [makeFile "x_one egal_buf 0 p p_n 1.97 2.01 {0.2 0.72 0 0.1} {0.15 0.1 0 0}" short.txt]
} -returnCodes error -match glob -result {*expected gate cell phase Y Y_N and five loads*}

test loads-3 {three couplings for four power-clocks fail} -body {
    egal::gates::read_loads [makeFile "x_one egal_buf 0 p p_n 1.97 2.01 {0.2 0.72 0} {0.15 0.1 0 0} 0.2" three.txt]
} -returnCodes error -match glob -result {*line 1: load 'y_pc' needs 4 values*}

test loads-4 {a garbled load fails} -body {
    egal::gates::read_loads [makeFile "x_one egal_buf 0 p p_n 1.97f 2.01 {0 0 0 0} {0 0 0 0} 0" garbled.txt]
} -returnCodes error -match glob -result {*line 1: load 'y' is not a number: '1.97f'}

test loads-5 {a phase past PC3 fails} -body {
    egal::gates::read_loads [makeFile "x_one egal_buf 4 p p_n 1 1 {0 0 0 0} {0 0 0 0} 0" phase.txt]
} -returnCodes error -match glob -result {*phase '4' is not 0 to 3}

test loads-6 {an empty file fails} -body {
    egal::gates::read_loads [makeFile "# header only" empty.txt]
} -returnCodes error -match glob -result {*no gates}

test loads-7 {a gate listed twice fails} -body {
    set line "x_one egal_buf 0 p p_n 1 1 {0 0 0 0} {0 0 0 0} 0"
    egal::gates::read_loads [makeFile "$line\n$line" twice.txt]
} -returnCodes error -match glob -result {*gate x_one is listed twice}

#-----------------------------------------------------------------------
# Worst gate
#-----------------------------------------------------------------------

test worst-1 {the larger %NED wins in either order} -body {
    list [dict get [egal::gates::worst {{gate a ned 4.2} {gate b ned 11.0}}] gate] \
        [dict get [egal::gates::worst {{gate b ned 11.0} {gate a ned 4.2}}] gate]
} -result {b b}

test worst-2 {no results fail} -body {
    egal::gates::worst {}
} -returnCodes error -result {no gate results}

#-----------------------------------------------------------------------
# Command line
#-----------------------------------------------------------------------

test cli-1 {a missing loads file stops the bench without figures} -body {
    lassign [gates -loads [file join $cases no_such.txt] -dir [makeDirectory gates_missing]] status output
    list $status [regexp {=} $output] [string match "*no such loads file*" $output]
} -result {1 0 1}

test cli-2 {an unknown option fails} -body {
    lassign [gates -nokit 1] status output
    list $status [string match "*unknown option -nokit*" $output]
} -result {1 1}

test cli-3 {a garbled frequency fails} -body {
    lassign [gates -freq ten -loads [file join $cases loads.txt]] status output
    list $status [string match "*-freq must be a positive number*" $output]
} -result {1 1}

cleanupTests
