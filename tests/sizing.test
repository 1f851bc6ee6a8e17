#=======================================================================
# sizing.test    width search and schematic check of the sizing bench
#=======================================================================

package require tcltest
namespace import tcltest::*

set root   [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root char sizing.tcl]
set narrow [file join $root tests cases sizing_narrow.spice]
source $script

# The unit tests run before the cells are extracted, so the discharge
# runs are driven by egal_buf's schematic.
set egal::sizing::driver_netlist [file join $root cells egal_buf.spice]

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

# Stands in for ngspice. A discharge run, or its part, leaves
# fake_residual of its network and width in the cycle of the transition
# fake_worst and 1 mV in every other. A flip run flips every pair, except on egal_nand3 at
# the corner fake_stuck. The measure fake_drop is left out of the log.
proc fake_simulate {decks} {
    set logs [dict create]
    dict for {name deck} $decks {
        regexp {^\* sizing bench: (\S+) (?:discharge|static flip at (\S+)), (\S+)} $deck -> cell corner tag
        set network [dict get $::fake_networks $cell]
        if {[regexp {_discharge_\S+_([0-9]+)$} $name -> part]} {
            set network [lindex [egal::sizing::parts $network] [expr {$part - 1}]]
        }
        set width [expr {$tag eq "drawn" ? "drawn" : [string range $tag 1 end]}]
        set log ""
        if {$corner eq ""} {
            set states [dict get $network states]
            for {set i 1} {$i < [llength $states]} {incr i} {
                set pair [lrange $states [expr {$i - 1}] $i]
                set value [expr {$pair eq $::fake_worst ? [fake_residual $cell $width] : 0.001}]
                append log "r$i = $value\n"
            }
        } else {
            set i 0
            foreach pair [dict get $network pairs] {
                foreach prefix {s e} state $pair {
                    if {$prefix eq "e" && $cell eq "egal_nand3" && $corner eq $::fake_stuck} {
                        set state [lindex $pair 0]
                    }
                    set level [lindex [dict get $egal::sizing::corners $corner] 1]
                    set y [expr {[egal::sizing::output $network $state] ? $level : 0.0}]
                    append log "${prefix}y$i = $y\n${prefix}n$i = [expr {$level - $y}]\n"
                }
                incr i
            }
        }
        if {$::fake_drop ne ""} {
            regsub -line "^$::fake_drop = .*\$" $log "" log
        }
        dict set logs $name "$log\nbench done\n"
    }
    return $logs
}

# made-up nand3 residual in V: just over the limit below 0.62 um
proc fake_residual {cell width} {
    if {$cell ne "egal_nand3"} {
        return 0.001
    }
    if {$width eq "drawn"} {
        return $::fake_drawn
    }
    expr {$width < 0.62 ? 0.054 + 1e-9 : 0.054 - 1e-9}
}

# the bench's procedures with ngspice replaced by fake_simulate, and no
# result kept from an earlier test
proc with_fake {script} {
    set egal::sizing::residual_cache [dict create]
    set egal::sizing::flip_cache [dict create]
    set egal::sizing::base [temporaryDirectory]
    set ::fake_networks [dict create]
    foreach {depth cell} {1 egal_buf 2 egal_and2} {
        dict set ::fake_networks $cell [egal::sizing::network $depth [file join $::root cells]]
    }
    dict set ::fake_networks egal_nand3 \
        [egal::sizing::schematic egal_nand3 3 [file join $::root cells]]
    rename egal::sizing::simulate real_simulate
    rename fake_simulate egal::sizing::simulate
    catch {uplevel 1 $script} result options
    rename egal::sizing::simulate fake_simulate
    rename real_simulate egal::sizing::simulate
    set egal::sizing::residual_cache [dict create]
    set egal::sizing::flip_cache [dict create]
    return -options $options $result
}

set fake_worst {6 6}
set fake_stuck ""
set fake_drawn 0.01
set fake_drop  ""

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

test sizing-19 {step search in batches runs each batch ahead and keeps the first pass} -body {
    set batches {}
    set width [egal::sizing::search {apply {{width} {expr {$width >= 0.365}}}} 0.30 0.01 150 \
        {apply {{widths} {lappend ::batches $widths}}} 3]
    set status [catch {
        egal::sizing::search {apply {{width} {return 0}}} 0.30 0.01 4 \
            {apply {{widths} {lappend ::batches $widths}}} 3
    }]
    list $width $status $batches
} -result {0.37 1 {{0.3 0.31 0.32} {0.33 0.34 0.35} {0.36 0.37 0.38} {0.3 0.31 0.32} {0.33 0.34}}}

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

test sizing-9 {resized network keeps the latch as drawn} -body {
    set text [egal::spice::read_netlist [file join $root cells egal_buf.spice]]
    set lines [split [egal::sizing::resize $text egal_buf 0.55 wide] \n]
    list [lindex $lines 0] \
         [llength [lsearch -all -regexp $lines {^XM.*w=0\.5500u}]] \
         [llength [lsearch -all -regexp $lines {^XP.*w=1\.20u}]] \
         [llength [lsearch -all -regexp $lines {^XN.*w=0\.30u}]]
} -result {{.subckt wide Y Y_N A A_N PC VDD VSS} 4 2 2}

test sizing-10 {stand-in stack in both copies} -body {
    set latch [egal::sizing::latch [file join $root cells egal_buf.spice] egal_buf]
    set lines [split [egal::sizing::stack 3 0.40 stack3 $latch] \n]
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

test sizing-20 {always-off devices keep their width and are no evaluation devices} -body {
    set path [file join $root cells egal_nand3.spice]
    set widths [egal::sizing::evaluation_widths $path egal_nand3]
    set text [egal::spice::read_netlist $path]
    set original [egal::spice::subcircuit $text egal_nand3]
    set resized [split [egal::sizing::resize $text egal_nand3 0.77 wide] \n]
    set drawn [split [egal::sizing::resize $text egal_nand3 drawn wide] \n]
    set off {^XM\S*\s+\S+\s+VSS\s}
    list [dict size $widths] [lmap name {XM13 XM14 XM27 XM28} {dict exists $widths $name}] \
         [llength [lsearch -all -regexp $resized {^XM.*w=0\.7700u}]] \
         [llength [lsearch -all -regexp $original $off]] \
         [expr {[lsearch -all -inline -regexp $resized $off] eq [lsearch -all -inline -regexp $original $off]}] \
         [expr {[lrange $drawn 1 end] eq [lrange $original 1 end]}] \
         [egal::sizing::tag drawn] [egal::sizing::tag 0.77]
} -result {24 {0 0 0 0} 24 4 1 1 drawn w0.7700}

test sizing-21 {nand3 runs every ordered pair and every static flip} -body {
    set network [egal::sizing::schematic egal_nand3 3 [file join $root cells]]
    set transitions [egal::stimulus::transitions [dict get $network states]]
    list [dict get $network label] [dict get $network depth] [llength $transitions] \
         [llength [lsort -unique $transitions]] [llength [dict get $network pairs]] \
         [lsort -unique [lmap pair [dict get $network pairs] {
             expr {[egal::sizing::output $network [lindex $pair 0]] !=
                   [egal::sizing::output $network [lindex $pair 1]]}
         }]]
} -result {egal_nand3 3 64 64 14 1}

test sizing-33 {discharge parts hold every transition once, each after a warm-up} -body {
    set network [egal::sizing::schematic egal_nand3 3 [file join $root cells]]
    set parts [egal::sizing::parts $network]
    set transitions {}
    foreach part $parts {
        lappend transitions {*}[egal::stimulus::transitions [dict get $part states]]
    }
    list [lmap part $parts {llength [dict get $part states]}] \
         [expr {$transitions eq [egal::stimulus::transitions [dict get $network states]]}] \
         [llength [egal::sizing::parts [egal::sizing::network 4 [file join $root cells]]]]
} -result {{23 23 21} 1 1}

test sizing-22 {schematic with only always-off devices is refused} -body {
    set off [makeFile "* off\n.subckt egal_nand3 Y Y_N\nXM13 Y_N VSS n1 VSS sg13_lv_nmos w=0.30u l=0.13u\n.ends\n" off.spice]
    list [catch {egal::sizing::evaluation_widths $off egal_nand3} message] \
         [string match "*off.spice' has only always-off XM devices" $message]
} -result {1 1}

#-----------------------------------------------------------------------
# Measures
#-----------------------------------------------------------------------

test sizing-12 {largest residual of the run} -body {
    set network [dict create depth 1 states {0 0 1 1 0}]
    egal::sizing::residual_value $network \
        "r1 = 1.0e-03\nr2 = 4.5e-02\nr3 = 2.0e-03\nr4 = 3.0e-04\nbench done"
} -result 0.045

test sizing-23 {largest residual and its transition, first or last, first of equals} -body {
    set network [dict create depth 1 states {0 0 1 1 0}]
    lmap log [list "r1 = 4.5e-02\nr2 = 1.0e-03\nr3 = 2.0e-03\nr4 = 3.0e-04" \
                   "r1 = 1.0e-03\nr2 = 1.0e-03\nr3 = 2.0e-03\nr4 = 4.5e-02" \
                   "r1 = 1.0e-03\nr2 = 4.5e-02\nr3 = 4.5e-02\nr4 = 3.0e-04"] {
        lassign [egal::sizing::residual_worst $network $log] value from to
        list [expr {$value * 1000}] $from $to
    }
} -result {{45.0 0 0} {45.0 1 0} {45.0 0 1}}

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
    set folder [cells_folder unknown {egal_unsized "* egal_unsized\n.subckt egal_unsized Y\nXM1 Y A PC VSS sg13_lv_nmos w=1u\n.ends\n"}]
    lassign [run -check -cells $folder -dir [file join $folder run]] status output message
    list $status [string match "*no network depth is known for cell 'egal_unsized'" $message]
} -result {1 1}

test sizing-24 {missing nand3 schematic fails the check} -body {
    set folder [cells_folder nand3_missing {egal_nand3 -}]
    lassign [run -check -cells $folder -dir [file join $folder run]] status output message
    list $status [string match "*egal_nand3.spice is missing" $message]
} -result {1 1}

test sizing-25 {garbled nand3 ports fail the check before any simulation} -body {
    set text [egal::spice::read_netlist [file join $root cells egal_nand3.spice]]
    set folder [cells_folder nand3_ports [list egal_nand3 [string map {"C C_N PC" "C PC"} $text]]]
    lassign [run -check -cells $folder -dir [file join $folder run]] status output message
    list $status [string match "*egal_nand3.spice' has ports *" $message] \
         [glob -nocomplain -directory [file join $folder run] *]
} -result {1 1 {}}

test sizing-26 {run count must be a positive integer} -body {
    lassign [run -check -jobs 0 -dir [file join [temporaryDirectory] jobs]] status output message
    list $status $message
} -result {1 {sizing.tcl: -jobs takes a positive count of runs, got '0'}}

#-----------------------------------------------------------------------
# Runs with ngspice replaced
#-----------------------------------------------------------------------

test sizing-27 {nand3 residual just over the limit fails, just under passes} -body {
    with_fake {
        set network [dict get $::fake_networks egal_nand3]
        list [egal::sizing::search [list egal::sizing::meets $network] 0.30 0.01 150 \
                  [list egal::sizing::ahead $network] 3] \
             [egal::sizing::meets $network 0.61] [egal::sizing::meets $network 0.62] \
             [egal::sizing::worst $network 0.61]
    }
} -result {0.62 0 1 {6 6}}

test sizing-28 {worst nand3 transition in any part, first or last cycle of a part} -body {
    lmap ::fake_worst {{0 0} {4 1} {1 5} {7 0}} {
        with_fake {
            set network [dict get $::fake_networks egal_nand3]
            list [egal::sizing::residual $network 0.40] [egal::sizing::worst $network 0.40]
        }
    }
} -cleanup {
    set ::fake_worst {6 6}
} -result {{0.054000001 {0 0}} {0.054000001 {4 1}} {0.054000001 {1 5}} {0.054000001 {7 0}}}

test sizing-29 {drawn nand3 just under the limit passes the check} -body {
    set ::fake_drawn [expr {0.054 - 1e-9}]
    with_fake {
        egal::sizing::main [list -check -dir [file join [temporaryDirectory] drawn_pass]]
    }
} -cleanup {
    set ::fake_drawn 0.01
    file delete -force [file join [temporaryDirectory] drawn_pass]
} -match glob -output {*check.egal_nand3.residual_v = 0.0540*check.egal_nand3.flip_fs = 1*sizing check passed*} -result 0

test sizing-30 {drawn nand3 just over the limit fails the check} -body {
    set ::fake_drawn [expr {0.054 + 1e-9}]
    with_fake {
        egal::sizing::main [list -check -dir [file join [temporaryDirectory] drawn_fail]]
    }
} -cleanup {
    set ::fake_drawn 0.01
    file delete -force [file join [temporaryDirectory] drawn_fail]
} -match glob -errorOutput {*egal_nand3: residual 54.0 mV after 110 to 110 is not below 54.0 mV*} -result 1

test sizing-31 {drawn nand3 without a static flip at one corner fails the check} -body {
    set ::fake_stuck sf
    with_fake {
        egal::sizing::main [list -check -dir [file join [temporaryDirectory] drawn_stuck]]
    }
} -cleanup {
    set ::fake_stuck ""
    file delete -force [file join [temporaryDirectory] drawn_stuck]
} -match glob -errorOutput {sizing.tcl: egal_nand3: no static flip at sf*} -result 1

test sizing-32 {drawn nand3 run with a measure missing is an error} -body {
    set ::fake_drop r22
    with_fake {
        list [catch {egal::sizing::as_drawn [dict get $::fake_networks egal_nand3]} message] $message
    }
} -cleanup {
    set ::fake_drop ""
} -result {1 {measure 'r22' is missing from the ngspice log}}

#-----------------------------------------------------------------------
# One short simulation
#-----------------------------------------------------------------------

test sizing-33 {discharge runs drive every input pair from the driver on the previous phase} -body {
    set network [egal::sizing::schematic egal_nand3 3 [file join $root cells]]
    set deck [egal::sizing::residual_deck $network drawn]
    list [regexp -all -line {^Xdrive_[abc] [abc] [abc]_n in_[abc] in_[abc]_n pc_drive vdd_drive 0 egal_buf$} $deck] \
        [regexp -all -line {^V[abc](_n)? } $deck] \
        [regexp -line "^\\.include [string map {. \\.} $egal::sizing::driver_netlist]$" $deck]
} -result {3 0 1}

test sizing-34 {the stand-ins take the latch of the library, and a schematic without it fails} -body {
    set latch [egal::sizing::latch [file join $root cells egal_buf.spice] egal_buf]
    set short [makeFile ".subckt egal_buf Y Y_N A A_N PC VDD VSS\nXP1 Y Y_N PC VDD sg13_lv_pmos w=0.30u l=0.13u\n.ends\n" latch.spice]
    list [llength $latch] [lindex $latch 0 0] \
        [catch {egal::sizing::latch $short egal_buf} message] $message
} -match glob -result {4 XP1 1 {schematic '*latch.spice' has no latch device XP2}}

test sizing-18 {buffer discharges at 0.30 um, driven by the schematic buffer} -body {
    set egal::sizing::base [makeDirectory simulation]
    set residual [egal::sizing::residual [egal::sizing::network 1 [file join $root cells]] 0.30]
    expr {$residual >= 0 && [egal::sizing::discharged $residual 1.08]}
} -result 1

cleanupTests
