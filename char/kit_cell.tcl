#!/usr/bin/env tclsh
#=======================================================================
# kit_cell.tcl    energy bench of one kit cell
#=======================================================================

source [file join [file dirname [file normalize [info script]]] bench.tcl]

namespace eval egal::kitcell {
    variable edge 0.1e-9
    variable load 10

    # nearest kit cell
    variable nearest {
        egal_buf   sg13g2_buf_1
        egal_and2  sg13g2_and2_1
        egal_or2   sg13g2_or2_1
        egal_xor2  sg13g2_xor2_1
        egal_nand3 sg13g2_nand3_1
    }

    # Zero-bias junction capacitance of the kit's low-voltage devices
    # (cjorbot in fF/um2, cjorsti and cjorgat in fF/um) and a gate-drain
    # overlap of eps_ox lov / toxovo, 0.45 fF/um, from sg13g2_moslv_parm.lib.
    variable junction {
        sg13_lv_nmos {0.976 0.0253 0.0300}
        sg13_lv_pmos {0.863 0.0319 0.0275}
    }
    variable overlap 0.45

    # inputs, output and function
    variable functions {
        sg13g2_inv_1   {{A}     Y {!$A}}
        sg13g2_buf_1   {{A}     X {$A}}
        sg13g2_and2_1  {{A B}   X {$A && $B}}
        sg13g2_or2_1   {{A B}   X {$A || $B}}
        sg13g2_xor2_1  {{A B}   X {$A ^ $B}}
        sg13g2_nand3_1 {{A B C} Y {!($A && $B && $C)}}
    }
}

#-----------------------------------------------------------------------
# Cells
#-----------------------------------------------------------------------

proc egal::kitcell::nearest {cell} {
    variable nearest
    if {![dict exists $nearest $cell]} {
        error "no kit cell is paired with '$cell' (egal::kitcell::nearest in char/kit_cell.tcl)"
    }
    return [dict get $nearest $cell]
}

proc egal::kitcell::function {cell} {
    variable functions
    if {![dict exists $functions $cell]} {
        error "no function is known for kit cell '$cell' (egal::kitcell::functions in char/kit_cell.tcl)"
    }
    return [dict get $functions $cell]
}

# output for one input state
proc egal::kitcell::evaluate {cell state} {
    lassign [function $cell] inputs output expression
    set count [llength $inputs]
    set values [dict create]
    for {set k 0} {$k < $count} {incr k} {
        dict set values [lindex $inputs $k] [egal::stimulus::bit $state $count $k]
    }
    return [dict with values {expr $expression ? 1 : 0}]
}

# bench node of each port
proc egal::kitcell::connections {cell ports} {
    lassign [function $cell] inputs output
    set expected [list {*}$inputs $output VDD VSS]
    if {[lsort $ports] ne [lsort $expected]} {
        error "cell '$cell' has ports '$ports', expected [lsort $expected]"
    }
    return [lmap port $ports {
        switch -- $port {
            VDD     { string cat vdd }
            VSS     { string cat 0 }
            default { expr {$port eq $output ? "out" : [string tolower $port]} }
        }
    }]
}

#-----------------------------------------------------------------------
# Deck
#-----------------------------------------------------------------------

# load in fF
proc egal::kitcell::deck {options} {
    variable edge
    dict with options {}
    set period [expr {1e-6 / $frequency}]
    lassign [function $cell] inputs
    set states [egal::stimulus::states [llength $inputs]]
    set cycles [llength $states]
    set nodes [connections $cell [egal::bench::ports $netlist $cell]]

    set lines [list "* kit cell bench: $cell at $frequency MHz" ""]
    lappend lines ".include $header" ".include $netlist" ".options reltol=1e-4" ""
    lappend lines "Xcell [join $nodes { }] $cell" "Vvdd vdd 0 $level" \
        [format "Cout out 0 %.6g" [expr {$load * 1e-15}]]

    # true rails only, switched with the kit's sharp edges
    set count [llength $inputs]
    for {set k 0} {$k < $count} {incr k} {
        set node [string tolower [lindex $inputs $k]]
        set values [lmap state $states {egal::stimulus::bit $state $count $k}]
        lappend lines [egal::stimulus::switched V$node $node $values $period $level $edge]
    }

    lappend lines "" ".control" "save v(vdd) i(vvdd) v(out)" \
        [format "tran %.6g %.6g 0 %.6g" [expr {$period / $steps}] \
            [expr {($cycles + 1.0 / $steps) * $period}] [expr {$period / $steps}]] \
        "let energy = -v(vdd) * i(vvdd)"
    for {set i 1} {$i < $cycles} {incr i} {
        set start [expr {$i * $period}]
        lappend lines \
            [format "meas tran e%d integ energy from=%.9g to=%.9g" $i $start [expr {$start + $period}]] \
            [format "meas tran out%d find v(out) at=%.9g" $i [expr {$start + 0.75 * $period}]]
    }
    lappend lines "echo bench done" "quit" ".endc" ".end"
    return [join $lines \n]\n
}

#-----------------------------------------------------------------------
# Results
#-----------------------------------------------------------------------

# Energies in fJ, one per transition, and the output at three quarters of
# each period against its expected rail. A cycle that leaves the output
# unchanged draws only leakage and may integrate to zero or below.
proc egal::kitcell::results {cell level text} {
    lassign [function $cell] inputs
    set states [egal::stimulus::states [llength $inputs]]
    set cycles [llength $states]
    set names {}
    for {set i 1} {$i < $cycles} {incr i} {
        lappend names e$i out$i
    }
    set values [egal::spice::measures $text $names]

    set energies {}
    set samples {}
    set rows {}
    for {set i 1} {$i < $cycles} {incr i} {
        set energy [expr {[dict get $values e$i] * 1e15}]
        set expected [expr {[evaluate $cell [lindex $states $i]] * $level}]
        lappend energies $energy
        lappend samples [list [dict get $values out$i] $expected]
        lappend rows [list $i [lindex $states [expr {$i - 1}]] [lindex $states $i] $energy \
            [dict get $values out$i] $expected]
    }
    set figures [egal::figures::statistics $energies [expr {$cycles - 1}] 1]
    dict set figures errors [egal::figures::output_errors $samples $level]
    dict set figures cycles $rows
    return $figures
}

# one standalone run in its folder
proc egal::kitcell::simulate {cell netlist folder process temp level frequency steps load} {
    file mkdir $folder
    set header [egal::spice::header $process $temp $level $folder]
    set path [file join $folder kit.sp]
    egal::spice::update $path [deck [dict create cell $cell header $header netlist [file normalize $netlist] \
        level $level frequency $frequency steps $steps load $load]]
    return [results $cell $level [egal::spice::run $path $folder]]
}

proc egal::kitcell::write_energies {path rows} {
    set handle [open $path w]
    puts $handle [format "%-6s %-5s %-5s %-10s %-10s %s" cycle from to energy_fJ out out_exp]
    foreach row $rows {
        puts $handle [format "%-6d %-5d %-5d %-10.5f %-10.5f %.3f" {*}$row]
    }
    close $handle
}

#-----------------------------------------------------------------------
# Hand calculation
#-----------------------------------------------------------------------

# Energy from VDD for one rise and one fall of an inverter's output, in
# fJ: (load + own) V^2. The own capacitance is the extracted wiring of Y,
# the drain junctions at zero bias and the gate-drain overlap, counted
# once because the fall returns about half of what the rise draws.
proc egal::kitcell::hand_energy {netlist cell load level} {
    variable junction
    variable overlap
    lassign [function $cell] inputs output
    set text [egal::spice::subcircuit [egal::spice::read_netlist $netlist] $cell]
    set wiring 0.0
    set junctions 0.0
    set gate 0.0
    foreach line [lrange $text 1 end-1] {
        set words [split [regsub -all {\s+} [string trim $line] " "] " "]
        if {[regexp -nocase {^C} [lindex $words 0]] && $output in [lrange $words 1 2]} {
            set wiring [expr {$wiring + [egal::spice::number [lindex $words 3]] * 1e15}]
        } elseif {[regexp -nocase {^[XM]} [lindex $words 0]] && [lindex $words 1] eq $output} {
            set model [lindex $words 5]
            if {![dict exists $junction $model]} {
                error "$netlist: device model '$model' has no junction figures"
            }
            set parameters [dict create]
            foreach word [lrange $words 6 end] {
                lassign [split $word =] key value
                dict set parameters [string tolower $key] [egal::spice::number $value]
            }
            foreach key {ad pd w} {
                if {![dict exists $parameters $key]} {
                    error "$netlist: [lindex $words 0] has no $key"
                }
            }
            lassign [dict get $junction $model] bottom isolation edge
            set width [expr {[dict get $parameters w] * 1e6}]
            set junctions [expr {$junctions + [dict get $parameters ad] * 1e12 * $bottom
                + ([dict get $parameters pd] * 1e6 - $width) * $isolation + $width * $edge}]
            set gate [expr {$gate + $width * $overlap}]
        }
    }
    if {$junctions == 0} {
        error "$netlist: no device of $cell drives $output"
    }
    set own [expr {$wiring + $junctions + $gate}]
    return [dict create own $own energy [expr {($load + $own) * $level ** 2}]]
}

# inverter against the hand figure
proc egal::kitcell::hand_check {netlist folder {tolerance 0.20}} {
    variable load
    set cell sg13g2_inv_1
    set level 1.2
    set hand [hand_energy $netlist $cell $load $level]
    set figures [simulate $cell $netlist $folder tt 27 $level 10 800 $load]
    # one rise and one fall of the output in the four transitions
    set bench [expr {4 * [dict get $figures eav]}]
    return [compare_hand $bench [dict get $hand energy] [dict get $hand own] $tolerance]
}

proc egal::kitcell::compare_hand {bench hand own tolerance} {
    set ratio [expr {$bench / $hand}]
    set line [format "hand check: sg13g2_inv_1, tt, 27 C, 10 MHz, 1.2 V: bench %.3f fJ a rise and fall,\
        hand (10 fF + %.2f fF own) V^2 = %.3f fJ, ratio %.3f" $bench $own $hand $ratio]
    if {abs($ratio - 1) > $tolerance} {
        error "$line, outside 1 +- $tolerance"
    }
    return $line
}

#-----------------------------------------------------------------------
# Standalone run
#-----------------------------------------------------------------------

proc egal::kitcell::usage {} {
    set run "kit_cell.tcl CELL ?-process tt? ?-temp 27? ?-vdd 1.2? ?-freq 10?\
        ?-netlist FILE? ?-dir FOLDER? ?-steps 800? ?-load 10? (load in fF)"
    return "usage: $run\n       kit_cell.tcl hand ?-netlist FILE? ?-dir FOLDER?"
}

proc egal::kitcell::settings {argv} {
    variable load
    if {[llength $argv] < 1 || [llength $argv] % 2 != 1} {
        error [usage]
    }
    set cell [lindex $argv 0]
    function $cell
    set root $egal::spice::root
    set options [egal::bench::parse_options [lrange $argv 1 end] [dict create process tt temp 27 vdd 1.2 \
        freq 10 steps 800 load $load netlist [file join $root build extracted $cell.spice] dir ""] [usage]]
    egal::bench::check_numbers $options
    if {![string is double -strict [dict get $options load]] || [dict get $options load] < 0} {
        error "-load must be a number of fF, got '[dict get $options load]'"
    }
    if {[dict get $options dir] eq ""} {
        dict set options dir [file join $root build kit cells $cell \
            [format "%s_%sC_%sMHz" [dict get $options process] [dict get $options temp] [dict get $options freq]]]
    }
    dict set options cell $cell
    return $options
}

proc egal::kitcell::main {argv} {
    set options [settings $argv]
    set folder [file normalize [dict get $options dir]]
    set figures [simulate [dict get $options cell] [dict get $options netlist] $folder \
        {*}[lmap key {process temp vdd freq steps load} {dict get $options $key}]]
    write_energies [file join $folder energies.txt] [dict get $figures cycles]
    egal::bench::print_figures $figures
}

proc egal::kitcell::command {argv} {
    if {[lindex $argv 0] ne "hand"} {
        main $argv
        return
    }
    set root $egal::spice::root
    set options [egal::bench::parse_options [lrange $argv 1 end] \
        [dict create netlist [file join $root build extracted sg13g2_inv_1.spice] dir [file join $root build kit hand]] \
        "usage: kit_cell.tcl hand ?-netlist FILE? ?-dir FOLDER?"]
    puts [hand_check [dict get $options netlist] [file normalize [dict get $options dir]]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {egal::kitcell::command $argv} message]} {
        puts stderr "kit_cell.tcl: $message"
        exit 1
    }
}
