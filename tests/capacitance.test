#=======================================================================
# capacitance.test    rail capacitance report of extracted netlists
#=======================================================================

package require tcltest
namespace import tcltest::*

set root   [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root char capacitance.tcl]
set small  [file join $root tests cases cap_small.spice]
source $script

#-----------------------------------------------------------------------
# Helpers
#-----------------------------------------------------------------------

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

# one pair of the fixture as rows of neighbour, true and complement in fF
proc rows {true} {
    global small
    set result [egal::capacitance::compare [egal::capacitance::read_netlist $small] $true]
    lmap row [dict get $result rows] {
        lassign $row neighbour a b
        list $neighbour [egal::capacitance::femto $a] [egal::capacitance::femto $b]
    }
}

# the small cell with one capacitor line added
proc with_line {line} {
    global small
    set handle [open $small]
    set text [read $handle]
    close $handle
    makeFile [string map [list ".ends" "$line\n.ends"] $text] bad.spice
}

#-----------------------------------------------------------------------
# Sums
#-----------------------------------------------------------------------

test capacitance-1 {values plain, with exponent and with each suffix} -body {
    lmap text {1.461e-16 1E-15 57f 0.1p 2n 3u 4M} {
        format %.4g [egal::spice::number $text]
    }
} -result {1.461e-16 1e-15 5.7e-14 1e-13 2e-09 3e-06 0.004}

test capacitance-2 {output pair split by neighbour} -body {
    rows Y
} -result {{other_rail 0.300 0.300} {A 0.050 0.020} {A_N 0.020 0.050} {PC 0.500 0.700} {VDD 0.100 0.100} {VSS 1.400 1.000} {n1 0.150 0.150}}

test capacitance-3 {input pair split by neighbour} -body {
    rows A
} -result {{other_rail 0.400 0.400} {Y 0.050 0.020} {Y_N 0.020 0.050} {PC 0.300 0.600} {VDD 0.250 0.150} {VSS 0.200 0.200} {n1 0.000 0.000}}

test capacitance-4 {largest difference, true rail larger for Y and smaller for A} -body {
    lassign [run $small] status output
    list $status [lsearch -all -inline -glob [split $output \n] cap_small.max_diff*]
} -result {0 {{cap_small.max_diff_Y_fF = 0.400} {cap_small.max_diff_neighbour_Y = VSS} {cap_small.max_diff_A_fF = 0.300} {cap_small.max_diff_neighbour_A = PC}}}

test capacitance-5 {totals} -body {
    lassign [run $small] status output
    regexp -all -inline -line {^total.*$} $output
} -result {{total            2.520      2.320      0.200} {total            1.220      1.420     -0.200}}

#-----------------------------------------------------------------------
# Refusals
#-----------------------------------------------------------------------

test capacitance-6 {capacitor without a value} -body {
    lassign [run [with_line "C30 Y VSS"]] status output message
    list $status $output [string match "*capacitor needs a name, two nets and a value*" $message]
} -result {1 {} 1}

test capacitance-7 {capacitor value that is not a number} -body {
    lassign [run [with_line "C30 Y VSS 0.1x"]] status output message
    list $status $output [string match "*capacitor C30 value '0.1x' is not a number" $message]
} -result {1 {} 1}

test capacitance-8 {capacitor to a net that nothing else uses} -body {
    lassign [run [with_line "C30 Y stray 0.1f"]] status output message
    list $status $output [string match "*net 'stray' is neither a port*" $message]
} -result {1 {} 1}

test capacitance-9 {missing file} -body {
    lassign [run [file join [temporaryDirectory] none.spice]] status output message
    list $status $output [string match "*none.spice: no such netlist" $message]
} -result {1 {} 1}

test capacitance-10 {empty file and file without .subckt} -body {
    set empty [makeFile {} empty.spice]
    set loose [makeFile "* no cell here\n.end" loose.spice]
    lassign [run $empty] status_empty output_empty message_empty
    lassign [run $loose] status_loose output_loose message_loose
    list $status_empty $output_empty [string match "*: no .subckt" $message_empty] \
         $status_loose $output_loose [string match "*: no .subckt" $message_loose]
} -result {1 {} 1 1 {} 1}

test capacitance-11 {cell without a dual-rail pair} -body {
    set single [makeFile ".subckt single Y A VSS\nX0 Y A VSS VSS sg13_lv_nmos\nC0 Y VSS 1f\n.ends" single.spice]
    lassign [run $single] status output message
    list $status $output [string match "*cell single has no dual-rail pair*" $message]
} -result {1 {} 1}

test capacitance-12 {one bad netlist among good ones leaves no report} -body {
    lassign [run $small [file join [temporaryDirectory] none.spice]] status output
    list $status $output
} -result {1 {}}

cleanupTests
