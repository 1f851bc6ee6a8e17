#!/usr/bin/env tclsh
#=======================================================================
# block_gates.tcl    energy bench of every gate at its routed loads
#=======================================================================

source [file join [file dirname [file normalize [info script]]] bench.tcl]

namespace eval egal::gates {}

#-----------------------------------------------------------------------
# Loads
#-----------------------------------------------------------------------

# Gates from the pair report's loads file, each a dict: gate cell phase
# true complement loads (in F, as egal::bench::deck takes them).
proc egal::gates::read_loads {path} {
    set text [egal::spice::read_text $path "loads file"]
    set gates {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[catch {llength $line} count] || $count != 10} {
            error "$path line $number: expected gate cell phase Y Y_N and five loads: '$line'"
        }
        lassign $line gate cell phase true complement y y_n y_pc y_n_pc cross
        if {$phase ni {0 1 2 3}} {
            error "$path line $number: phase '$phase' is not 0 to 3"
        }
        if {[catch {egal::bench::femto_loads [dict create y $y y_n $y_n y_pc $y_pc \
                y_n_pc $y_n_pc cross $cross]} loads]} {
            error "$path line $number: $loads"
        }
        if {$gate in [lmap seen $gates {dict get $seen gate}]} {
            error "$path line $number: gate $gate is listed twice"
        }
        lappend gates [dict create gate $gate cell $cell phase $phase true $true \
            complement $complement loads $loads]
    }
    if {[llength $gates] == 0} {
        error "$path: no gates"
    }
    return $gates
}

# the gate with the largest %NED; the first one wins a tie
proc egal::gates::worst {results} {
    set worst ""
    foreach result $results {
        if {$worst eq "" || [dict get $result ned] > [dict get $worst ned]} {
            set worst $result
        }
    }
    if {$worst eq ""} {
        error "no gate results"
    }
    return $worst
}

#-----------------------------------------------------------------------
# Arguments and signoff's variables
#-----------------------------------------------------------------------

proc egal::gates::settings {argv} {
    set root $egal::spice::root
    set options [dict create process tt temp 27 vdd 1.2 freq 10 steps 800 \
        netlist "" \
        loads [file join $root build block loads.txt] dir "" jobs ""]
    if {[llength $argv] % 2} {
        error "usage: block_gates.tcl ?-process tt? ?-temp 27? ?-vdd 1.2? ?-freq 10?\
            ?-netlist FILE? ?-loads FILE? ?-dir FOLDER? ?-jobs N? ?-steps 800?"
    }
    foreach {key value} $argv {
        set key [string trimleft $key -]
        if {![dict exists $options $key]} {
            error "unknown option -$key, expected one of -[join [dict keys $options] {, -}]"
        }
        dict set options $key $value
    }

    set options [egal::bench::check_options [egal::bench::signoff_settings $options]]
    if {[dict get $options dir] eq ""} {
        dict set options dir [file join $root build block gates \
            [format "%s_%sC_%sMHz" [dict get $options process] [dict get $options temp] [dict get $options freq]]]
    }
    return $options
}

#-----------------------------------------------------------------------
# Run
#-----------------------------------------------------------------------

proc egal::gates::main {argv} {
    set options [settings $argv]
    set folder [file normalize [dict get $options dir]]
    file mkdir $folder
    set gates [read_loads [dict get $options loads]]
    if {![dict exists $options header]} {
        dict set options header [egal::spice::header [dict get $options process] \
            [dict get $options temp] [dict get $options vdd] $folder]
    }
    set header [file normalize [dict get $options header]]

    # standalone, the cells' own extractions in one file, with the driver
    if {[dict get $options netlist] eq ""} {
        set text ""
        foreach cell [lsort -unique [list egal_buf {*}[lmap gate $gates {dict get $gate cell}]]] {
            set path [file join $egal::spice::root build extracted $cell.spice]
            if {![file isfile $path]} {
                error "$path: no such netlist"
            }
            set handle [open $path]
            append text [read $handle] \n
            close $handle
        }
        set handle [open [file join $folder cells.spice] w]
        puts -nonewline $handle $text
        close $handle
        dict set options netlist [file join $folder cells.spice]
    }
    set netlist [file normalize [dict get $options netlist]]
    set level [dict get $options vdd]

    # every input pair driven by an egal_buf on the previous phase
    set driver [dict create cell egal_buf netlist $netlist]
    set runs {}
    foreach gate $gates {
        set place [file join $folder [dict get $gate gate]]
        file mkdir $place
        set deck [egal::bench::deck [dict create cell [dict get $gate cell] header $header \
            netlist $netlist level $level frequency [dict get $options freq] \
            steps [dict get $options steps] loads [dict get $gate loads] driver $driver]]
        set handle [open [file join $place energy.sp] w]
        puts -nonewline $handle $deck
        close $handle
        lappend runs [list [file join $place energy.sp] $place]
    }
    set logs [egal::spice::run_all $runs [dict get $options jobs]]

    set results {}
    set errors 0
    # Coupling to the other power-clocks can return in one period energy
    # drawn in the one before, so a period's energy may be negative.
    foreach gate $gates log $logs {
        set figures [egal::bench::results [dict get $gate cell] $level $log 1]
        incr errors [dict get $figures errors]
        lappend results [dict merge $gate $figures]
    }

    # per-gate figures in the run folder
    set handle [open [file join $folder gates.txt] w]
    puts $handle [format "%-12s %-10s %-5s %-10s %-9s %-9s %s" gate cell phase eav_fJ ned_pct nsd_pct errors]
    foreach result $results {
        puts $handle [format "%-12s %-10s %-5s %-10.4f %-9.3f %-9.3f %d" [dict get $result gate] \
            [dict get $result cell] PC[dict get $result phase] [dict get $result eav] \
            [dict get $result ned] [dict get $result nsd] [dict get $result errors]]
    }
    close $handle

    set worst [worst $results]
    puts "worst gate: [dict get $worst gate] ([dict get $worst cell])"
    puts [format "worst_gate_ned_pct = %.5f" [dict get $worst ned]]
    puts [format "output_errors = %d" $errors]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {egal::gates::main $argv} message]} {
        puts stderr "block_gates.tcl: $message"
        exit 1
    }
}
