#=======================================================================
# sizing.test    width search and schematic check of the sizing bench
#=======================================================================

package require tcltest
namespace import tcltest::*

set root   [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root char sizing.tcl]
set narrow [file join $root tests cases sizing_narrow.spice]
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

# folder holding copies of the cells' schematics, with changes
proc cells_folder {name changes} {
    global root
    set folder [makeDirectory $name]
    foreach path [glob -directory [file join $root cells] *.spice] {
        file copy -force $path $folder
    }
    dict for {cell text} $changes {
        set path [file join $folder $cell.spice]
        if {$text eq "-"} {
            file delete $path
        } else {
            set handle [open $path w]
            puts -nonewline $handle $text
            close $handle
        }
    }
    return $folder
}

# made-up residual in V: just over 5 % of 1.08 V below 0.48 um
proc residual_of {width} {
    expr {$width < 0.48 ? 0.054 + 1e-9 : 0.054 - 1e-9}
}

proc passes {width} {
    egal::sizing::discharged [residual_of $width] 1.08
}

#-----------------------------------------------------------------------
# Searches
#-----------------------------------------------------------------------

test sizing-1 {step search returns the first passing width on the grid} -body {
    egal::sizing::search {apply {{width} {expr {$width >= 0.365}}}} 0.30 0.01 150
} -result 0.37

test sizing-2 {residual just over 5 % fails, just under passes} -body {
    list [egal::sizing::discharged [expr {0.05 * 1.08 + 1e-9}] 1.08] \
         [egal::sizing::discharged [expr {0.05 * 1.08 - 1e-9}] 1.08] \
         [egal::sizing::search passes 0.30 0.01 150]
} -result {0 1 0.48}

test sizing-3 {step search stops after its fixed count} -body {
    set tried {}
    set status [catch {
        egal::sizing::search {apply {{width} {lappend ::tried $width; return 0}}} 0.30 0.01 5
    } message]
    list $status $message $tried
} -result {1 {no width from 0.30 to 0.35 um meets the bounds} {0.3 0.31 0.32 0.33 0.34 0.35}}

test sizing-4 {bisection narrows onto the smallest passing width} -body {
    lassign [egal::sizing::bisect {apply {{width} {expr {$width >= 0.2345}}}} 0.10 0.50 6] \
        width at_floor
    list [expr {$width >= 0.2345 && $width - 0.2345 <= 0.4 / 64}] $at_floor
} -result {1 0}

test sizing-5 {bisection stops at a floor that passes} -body {
    egal::sizing::bisect {apply {{width} {expr {1}}}} 0.10 0.50 6
} -result {0.1 1}

test sizing-6 {flip needs the high output above 90 % and the low one below 10 %} -body {
    lmap pair {{1.081 0.119} {1.079 0.0} {1.2 0.121}} {
        egal::sizing::flipped {*}$pair 1.2
    }
} -result {1 0 0}

#-----------------------------------------------------------------------
# Schematics
#-----------------------------------------------------------------------

test sizing-7 {evaluation widths, continuation line joined} -body {
    set widths [egal::sizing::evaluation_widths $narrow egal_and2]
    list [dict size $widths] [format %.3f [dict get $widths XM9]] \
         [format %.3f [dict get $widths XM10]]
} -result {12 0.290 0.300}

test sizing-8 {one device narrower than the depth needs fails, equal passes} -body {
    set smallest [tcl::mathfunc::min {*}[dict values [egal::sizing::evaluation_widths $narrow egal_and2]]]
    list [egal::sizing::compare [dict create egal_and2 $smallest] {2 0.30}] \
         [egal::sizing::compare [dict create egal_and2 $smallest] {2 0.29}]
} -result {{{egal_and2: evaluation width 0.29 um is below 0.30 um for depth 2}} {}}

test sizing-9 {resized network keeps the latch at 0.30 um} -body {
    set text [egal::spice::read_netlist [file join $root cells egal_buf.spice]]
    set lines [split [egal::sizing::resize $text egal_buf 0.55 wide] \n]
    list [lindex $lines 0] \
         [llength [lsearch -all -regexp $lines {^XM.*w=0\.5500u}]] \
         [llength [lsearch -all -regexp $lines {^X[PN].*w=0\.30u}]]
} -result {{.subckt wide Y Y_N A A_N PC VDD VSS} 4 4}

test sizing-10 {stand-in stack in both copies} -body {
    set lines [split [egal::sizing::stack 3 0.40 stack3] \n]
    list [llength [lsearch -all -regexp $lines {^XM}]] \
         [lsearch -inline -all -regexp $lines {^XM[1-3] }] \
         [lsearch -inline -all -regexp $lines {^XM(9|12) }]
} -result {12 {{XM1 n1 A1 PC VSS sg13_lv_nmos w=0.4000u l=0.13u} {XM2 n2 A2 n1 VSS sg13_lv_nmos w=0.4000u l=0.13u} {XM3 Y A3 n2 VSS sg13_lv_nmos w=0.4000u l=0.13u}} {{XM9 Y_N A3 m2 VSS sg13_lv_nmos w=0.4000u l=0.13u} {XM12 Y A3_N VSS VSS sg13_lv_nmos w=0.4000u l=0.13u}}}

test sizing-11 {unreadable and garbled schematics are refused} -body {
    set loose [makeFile "* loose\nXM1 Y A PC VSS sg13_lv_nmos w=0.30u\n" loose.spice]
    set bare [makeFile "* bare\n.subckt egal_and2 Y Y_N\nXP1 Y Y_N PC VDD sg13_lv_pmos w=0.30u\n.ends\n" bare.spice]
    set open [makeFile "* open\n.subckt egal_and2 Y Y_N\nXM1 Y A PC VSS sg13_lv_nmos w=0.30u\n" open.spice]
    set nowidth [makeFile "* no width\n.subckt egal_and2 Y\nXM1 Y A PC VSS sg13_lv_nmos l=0.13u\n.ends\n" nowidth.spice]
    set badwidth [makeFile "* bad width\n.subckt egal_and2 Y\nXM1 Y A PC VSS sg13_lv_nmos w=0.3q l=0.13u\n.ends\n" badwidth.spice]
    set cases [list \
        [file join [temporaryDirectory] none.spice] "*none.spice' cannot be read" \
        $loose    "*loose.spice': no subcircuit 'egal_and2'" \
        $bare     "*bare.spice' has no XM device" \
        $open     "*open.spice': subcircuit 'egal_and2' has no .ends" \
        $nowidth  "device XM1 has no single w=" \
        $badwidth "device XM1 has width '0.3q', not a positive number"]
    lmap {path pattern} $cases {
        list [catch {egal::sizing::evaluation_widths $path egal_and2} message] \
             [string match $pattern $message]
    }
} -result {{1 1} {1 1} {1 1} {1 1} {1 1} {1 1}}

#-----------------------------------------------------------------------
# Measures
#-----------------------------------------------------------------------

test sizing-12 {largest residual of the run} -body {
    set network [dict create depth 1 states {0 0 1 1 0}]
    egal::sizing::residual_value $network \
        "r1 = 1.0e-03\nr2 = 4.5e-02\nr3 = 2.0e-03\nr4 = 3.0e-04\nbench done"
} -result 0.045

test sizing-13 {missing or failed measure is an error} -body {
    set network [dict create depth 1 states {0 0 1 1 0}]
    list [catch {egal::sizing::residual_value $network "r1 = 1e-3\nr2 = 1e-3\nr4 = 1e-3"} a] $a \
         [catch {egal::sizing::residual_value $network "r1 = 1e-3\nr2 = 1e-3\n meas tran r3 find v(y) at=5e-08 failed!\nr4 = 1e-3"} b] \
         [string match "ngspice reported*" $b]
} -result {1 {measure 'r3' is missing from the ngspice log} 1 1}

test sizing-14 {flip needs the start settled and the end flipped} -body {
    set network [egal::sizing::network 1 [file join $root cells]]
    set good {}
    set unsettled {}
    set stuck {}
    set i 0
    foreach pair [dict get $network pairs] {
        lassign $pair from to
        foreach {prefix state} [list s $from e $to] {
            set y [expr {$state ? 1.2 : 0.0}]
            set y_n [expr {$state ? 0.0 : 1.2}]
            append good "${prefix}y$i = $y\n${prefix}n$i = $y_n\n"
            append unsettled "${prefix}y$i = [expr {$prefix eq "s" ? 0.6 : $y}]\n${prefix}n$i = $y_n\n"
            append stuck "${prefix}y$i = [expr {$from ? 1.2 : 0.0}]\n${prefix}n$i = [expr {$from ? 0.0 : 1.2}]\n"
        }
        incr i
    }
    list [egal::sizing::flip_value $network $good 1.2] \
         [egal::sizing::flip_value $network $unsettled 1.2] \
         [egal::sizing::flip_value $network $stuck 1.2] \
         [catch {egal::sizing::flip_value $network [string map {"ey1 =" "ex1 ="} $good] 1.2}]
} -result {1 0 0 1}

#-----------------------------------------------------------------------
# Check runs that stop before simulating
#-----------------------------------------------------------------------

test sizing-15 {missing schematic fails the check} -body {
    set folder [cells_folder missing {egal_or2 -}]
    lassign [run -check -cells $folder -dir [file join $folder run]] status output message
    list $status [string match "*egal_or2.spice is missing" $message]
} -result {1 1}

test sizing-16 {schematic without XM devices fails the check} -body {
    set folder [cells_folder garbled {egal_xor2 "* egal_xor2\n.subckt egal_xor2 Y Y_N A A_N B B_N PC VDD VSS\n.ends\n"}]
    lassign [run -check -cells $folder -dir [file join $folder run]] status output message
    list $status [string match "*egal_xor2.spice' has no XM device" $message]
} -result {1 1}

test sizing-17 {schematic of a cell without a known depth fails the check} -body {
    set folder [cells_folder unknown {egal_nand3 "* egal_nand3\n.subckt egal_nand3 Y\nXM1 Y A PC VSS sg13_lv_nmos w=1u\n.ends\n"}]
    lassign [run -check -cells $folder -dir [file join $folder run]] status output message
    list $status [string match "*no network depth is known for cell 'egal_nand3'" $message]
} -result {1 1}

#-----------------------------------------------------------------------
# One short simulation
#-----------------------------------------------------------------------

test sizing-18 {buffer discharges at 0.30 um} -body {
    set egal::sizing::base [makeDirectory simulation]
    set residual [egal::sizing::residual [egal::sizing::network 1 [file join $root cells]] 0.30]
    expr {$residual >= 0 && [egal::sizing::discharged $residual 1.08]}
} -result 1

cleanupTests
