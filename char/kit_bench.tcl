#!/usr/bin/env tclsh
#=======================================================================
# kit_bench.tcl    energy bench of the function in kit cells
#=======================================================================

# Run from the project's root as
#   tclsh char/kit_bench.tcl ?-vectors 256? ?-chunks 8? ?-dir FOLDER? ...
# after block/kit_synth.tcl and signoff extract of every kit cell that
# the netlist uses. Figures go to FOLDER/periods.txt and FOLDER/figures.txt.

source [file join [file dirname [file normalize [info script]]] block_bench.tcl]

namespace eval egal::kit {
    variable wire 2e-15
    variable edge 0.1e-9
}

#-----------------------------------------------------------------------
# Gate-level netlist
#-----------------------------------------------------------------------

# kit cells of the Yosys netlist
proc egal::kit::instances {path} {
    set cells {}
    dict for {name instance} [dict get [egal::pairs::read_verilog $path] instances] {
        set cell [dict get $instance cell]
        if {![string match sg13g2_* $cell]} {
            error "$path: $name is a $cell, not a kit cell"
        }
        lappend cells [list $cell $name [dict get $instance pins]]
    }
    return $cells
}

# node name of a Verilog net
proc egal::kit::node {net} {
    set ports [concat $egal::pe::inputs $egal::pe::outputs]
    if {$net in $ports} {
        return $net
    }
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $net]} {
        error "net '$net' is not a plain name"
    }
    return w$net
}

#-----------------------------------------------------------------------
# Deck
#-----------------------------------------------------------------------

# options: header netlists cells level frequency steps numbers
proc egal::kit::deck {options} {
    variable wire
    variable edge
    dict with options {}
    set period [expr {1e-6 / $frequency}]
    set periods [llength $numbers]
    set measured [expr {$periods - 2}]

    set lines [list "* kit bench: the function in kit cells, $measured vectors at $frequency MHz" ""]
    lappend lines ".include $header"
    foreach path $netlists {
        lappend lines ".include $path"
    }
    lappend lines ".options reltol=1e-4" "" "Vvdd vdd 0 $level"

    # cells, and a wire load on every net
    set nets {}
    foreach entry $cells {
        lassign $entry cell name pins ports
        set nodes {}
        foreach port $ports {
            switch -- $port {
                VDD     { lappend nodes vdd }
                VSS     { lappend nodes 0 }
                default {
                    if {![dict exists $pins $port]} {
                        error "$name ($cell) leaves port $port open"
                    }
                    set node [node [dict get $pins $port]]
                    lappend nodes $node
                    if {$node ni $nets} {
                        lappend nets $node
                    }
                }
            }
        }
        lappend lines "X[string map {\\ {} . _ [ _ ] _} $name] [join $nodes { }] $cell"
    }
    foreach net $nets {
        lappend lines [format "Cw_%s %s 0 %.6g" $net $net $wire]
    }

    foreach name $egal::pe::inputs {
        set values [lmap number $numbers {dict get [egal::pe::vector $number] $name}]
        lappend lines [egal::stimulus::switched V$name $name $values $period $level $edge]
    }

    set saved [list v(vdd) i(vvdd) {*}[lmap name $egal::pe::outputs {string cat v( $name )}]]
    lappend lines "" ".control" "save [join $saved { }]" \
        [format "tran %.6g %.6g 0 %.6g" [expr {$period / $steps}] \
            [expr {$periods * $period}] [expr {$period / $steps}]] \
        "let e_vdd = -v(vdd) * i(vvdd)"
    for {set n 1} {$n <= $measured} {incr n} {
        set start [expr {$n * $period}]
        lappend lines [format "meas tran e_vdd_%d integ e_vdd from=%.9g to=%.9g" \
            $n $start [expr {$start + $period}]]
        foreach name $egal::pe::outputs {
            lappend lines [format "meas tran o_%s_%d find v(%s) at=%.9g" $name $n $name \
                [expr {$start + 0.95 * $period}]]
        }
    }
    lappend lines "rusage all" "echo bench done" "quit" ".endc" ".end"
    return [join $lines \n]\n
}

#-----------------------------------------------------------------------
# Results
#-----------------------------------------------------------------------

# periods of one chunk's log
proc egal::kit::periods {text numbers level} {
    set measured [expr {[llength $numbers] - 2}]
    if {$measured < 1} {
        error "a chunk needs a fill vector, one measured vector and the one after"
    }
    set names {}
    for {set n 1} {$n <= $measured} {incr n} {
        lappend names e_vdd_$n {*}[lmap name $egal::pe::outputs {string cat o_ $name _ $n}]
    }
    set values [egal::spice::measures $text $names]
    set rows {}
    for {set n 1} {$n <= $measured} {incr n} {
        set number [lindex $numbers $n]
        set expected [egal::pe::evaluate [egal::pe::vector $number]]
        set samples [lmap name $egal::pe::outputs {
            list [dict get $values o_${name}_$n] [expr {[dict get $expected $name] * $level}]
        }]
        set previous [lindex $numbers [expr {$n - 1}]]
        lappend rows [dict merge [dict create vector $number previous $previous \
            vdd [expr {[dict get $values e_vdd_$n] * 1e15}] \
            errors [egal::figures::output_errors $samples $level]] [counts $number $previous]]
    }
    return [dict merge [dict create rows $rows] [egal::block::usage $text]]
}

# Hamming weights and distances
proc egal::kit::counts {number previous} {
    set now [egal::pe::vector $number]
    set before [egal::pe::vector $previous]
    set out [egal::pe::evaluate $now]
    set out_before [egal::pe::evaluate $before]
    set counts [dict create input_weight 0 output_weight 0 input_distance 0 output_distance 0]
    foreach name $egal::pe::inputs {
        dict incr counts input_weight [dict get $now $name]
        dict incr counts input_distance [expr {[dict get $now $name] != [dict get $before $name]}]
    }
    foreach name $egal::pe::outputs {
        dict incr counts output_weight [dict get $out $name]
        dict incr counts output_distance [expr {[dict get $out $name] != [dict get $out_before $name]}]
    }
    return $counts
}

# Eav, %NED, %NSD and correlations
proc egal::kit::figures {rows expected} {
    if {[llength $rows] != $expected} {
        error "[llength $rows] measured periods, expected $expected"
    }
    set energies [lmap row $rows {dict get $row vdd}]
    # inputs switching through gate capacitance can return more to VDD
    # in one period than it draws
    set figures [egal::block::spread $energies $expected]
    if {[dict get $figures ned] eq ""} {
        error "the mean energy from VDD is not positive: [dict get $figures eav] fJ"
    }
    foreach key {input_weight output_weight input_distance output_distance} {
        set series [lmap row $rows {dict get $row $key}]
        dict set figures $key [egal::block::correlation $series $energies]
    }
    return $figures
}

#-----------------------------------------------------------------------
# Arguments and run
#-----------------------------------------------------------------------

proc egal::kit::settings {argv} {
    set root $egal::spice::root
    return [egal::block::options $argv kit_bench.tcl [dict create \
        netlist [file join $root build kit pe_kit.v] \
        cells [file join $root build extracted] \
        dir [file join $root build kit bench]]]
}

proc egal::kit::main {argv} {
    variable wire
    set options [settings $argv]
    set folder [file normalize [dict get $options dir]]
    file mkdir $folder
    set level [dict get $options vdd]

    set cells {}
    set netlists {}
    foreach entry [instances [dict get $options netlist]] {
        lassign $entry cell name pins
        set path [file join [dict get $options cells] $cell.spice]
        if {![file isfile $path]} {
            error "$path: no extracted netlist of $cell (signoff extract)"
        }
        if {$path ni $netlists} {
            lappend netlists $path
        }
        lappend cells [list $cell $name $pins [egal::bench::ports $path $cell]]
    }
    set header [egal::spice::header [dict get $options process] [dict get $options temp] $level $folder]

    set chunks [egal::block::chunks [egal::pe::order [dict get $options seed]] \
        [dict get $options vectors] [dict get $options chunks]]
    set runs {}
    set index 0
    foreach chunk $chunks {
        set place [file join $folder chunk$index]
        file mkdir $place
        set handle [open [file join $place kit.sp] w]
        puts -nonewline $handle [deck [dict create header $header netlists $netlists cells $cells \
            level $level frequency [dict get $options freq] steps [dict get $options steps] \
            numbers [dict get $chunk numbers]]]
        close $handle
        lappend runs [list [file join $place kit.sp] $place]
        incr index
    }
    puts "kit bench: [llength $cells] cells, [llength $chunks] chunks, [dict get $options jobs] at a time"
    set logs [egal::spice::run_all $runs [dict get $options jobs]]

    lassign [egal::block::collect $chunks $logs egal::kit::periods $level] rows lines
    set figures [figures $rows [dict get $options vectors]]

    set errors [tcl::mathop::+ {*}[lmap row $rows {dict get $row errors}]]
    set handle [open [file join $folder periods.txt] w]
    puts $handle "# energy of each period in fJ from VDD, and the counts it is correlated with"
    puts $handle [format "%-7s %-10s %-6s %-6s %-6s %-6s %s" vector vdd in_w out_w in_d out_d errors]
    foreach row $rows {
        puts $handle [format "%-7d %-10.4f %-6d %-6d %-6d %-6d %d" [dict get $row vector] [dict get $row vdd] \
            {*}[lmap key {input_weight output_weight input_distance output_distance errors} {dict get $row $key}]]
    }
    close $handle

    set handle [open [file join $folder figures.txt] w]
    puts $handle "# kit bench: [dict get $options process], [dict get $options temp] C,\
        [dict get $options freq] MHz, [dict get $options vectors] vectors (seed [dict get $options seed]),\
        T/[dict get $options steps], [format %.3g [expr {$wire * 1e15}]] fF a net"
    puts $handle [format "%-10s %-9s %-9s %-13s %-13s %-15s %s" eav_fJ ned_pct nsd_pct \
        r_input_weight r_output_weight r_input_distance r_output_distance]
    puts $handle [format "%-10.4f %-9.3f %-9.3f %+-13.4f %+-13.4f %+-15.4f %+.4f" \
        [dict get $figures eav] [dict get $figures ned] [dict get $figures nsd] \
        [dict get $figures input_weight] [dict get $figures output_weight] \
        [dict get $figures input_distance] [dict get $figures output_distance]]
    puts $handle ""
    puts $handle $lines
    close $handle

    puts [format "kit bench: Eav %.4f fJ  %%NED %.3f  %%NSD %.3f" \
        [dict get $figures eav] [dict get $figures ned] [dict get $figures nsd]]
    puts [format "kit bench: r with input weight %+.4f, output weight %+.4f,\
        input distance %+.4f, output distance %+.4f" \
        [dict get $figures input_weight] [dict get $figures output_weight] \
        [dict get $figures input_distance] [dict get $figures output_distance]]
    puts "kit bench: $errors output samples off their rail"
    if {$errors > 0} {
        error "$errors output samples off their rail (see [file join $folder periods.txt])"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {egal::kit::main $argv} message]} {
        puts stderr "kit_bench.tcl: $message"
        exit 1
    }
}
