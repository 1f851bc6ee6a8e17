#!/usr/bin/env tclsh
#=======================================================================
# energy.tcl    four-phase energy bench of one egal cell
#=======================================================================

source [file join [file dirname [file normalize [info script]]] bench.tcl]

proc usage {} {
    puts stderr "usage: energy.tcl CELL ?-process tt? ?-temp 27? ?-vdd 1.2? ?-freq 100?\
        ?-netlist FILE? ?-dir FOLDER? ?-steps 800? ?-load_y 10? ?-load_y_n 10?\
        ?-pc_y {own next opposite previous}? ?-pc_y_n {...}? ?-cross 0? (loads in fF)\
        ?-driver egal_buf|none? ?-driver_netlist FILE?"
    exit 2
}

#-----------------------------------------------------------------------
# Arguments and signoff's variables
#-----------------------------------------------------------------------

proc settings {argv} {
    if {[llength $argv] < 1 || [llength $argv] % 2 != 1} {
        usage
    }
    set cell [lindex $argv 0]
    set root $egal::spice::root
    set options [dict create process tt temp 27 vdd 1.2 freq 100 steps 800 \
        netlist [file join $root build extracted $cell.spice] dir "" \
        load_y 10 load_y_n 10 pc_y {0 0 0 0} pc_y_n {0 0 0 0} cross 0 \
        driver egal_buf driver_netlist ""]
    foreach {key value} [lrange $argv 1 end] {
        set key [string trimleft $key -]
        if {![dict exists $options $key]} {
            usage
        }
        dict set options $key $value
    }

    set options [egal::bench::signoff_settings $options]

    foreach key {vdd freq temp steps} {
        if {![string is double -strict [dict get $options $key]] || [dict get $options $key] <= 0 && $key ne "temp"} {
            error "-$key must be a positive number, got '[dict get $options $key]'"
        }
    }
    if {[dict get $options dir] eq ""} {
        dict set options dir [file join $root build energy $cell \
            [format "%s_%sC_%sMHz" [dict get $options process] [dict get $options temp] [dict get $options freq]]]
    }
    # loads in fF on the command line
    set loads [dict create]
    foreach {key name} {load_y y load_y_n y_n pc_y y_pc pc_y_n y_n_pc cross cross} {
        dict set loads $name [dict get $options $key]
    }
    dict set options loads [egal::bench::femto_loads $loads]
    dict set options cell $cell
    return $options
}

# Driver of every input pair: its netlist is the cell's own when it
# drives itself or under signoff, which extracts both into one file, and
# its extraction in build/ otherwise.
proc driver {options} {
    set cell [dict get $options driver]
    if {$cell eq "none"} {
        return {}
    }
    set netlist [dict get $options driver_netlist]
    if {$netlist eq "" && ($cell eq [dict get $options cell] || [info exists ::env(SIGNOFF_NETLIST)])} {
        set netlist [dict get $options netlist]
    } elseif {$netlist eq ""} {
        set netlist [file join $egal::spice::root build extracted $cell.spice]
    }
    return [dict create cell $cell netlist $netlist]
}

#-----------------------------------------------------------------------
# Run
#-----------------------------------------------------------------------

proc main {argv} {
    set options [settings $argv]
    set cell [dict get $options cell]
    set folder [file normalize [dict get $options dir]]
    file mkdir $folder
    if {![dict exists $options header]} {
        dict set options header [egal::spice::header [dict get $options process] \
            [dict get $options temp] [dict get $options vdd] $folder]
    }
    set netlist [file normalize [dict get $options netlist]]

    set deck [egal::bench::deck [dict create cell $cell \
        header [file normalize [dict get $options header]] netlist $netlist \
        level [dict get $options vdd] frequency [dict get $options freq] \
        steps [dict get $options steps] loads [dict get $options loads] \
        driver [driver $options]]]
    set path [file join $folder energy.sp]
    set handle [open $path w]
    puts -nonewline $handle $deck
    close $handle

    set log [egal::spice::run $path $folder]
    set figures [egal::bench::results $cell [dict get $options vdd] $log]

    egal::bench::write_energies [file join $folder energies.txt] [dict get $figures cycles]
    egal::bench::print_figures $figures
}

if {[catch {main $argv} message]} {
    puts stderr "energy.tcl: $message"
    exit 1
}
