#=======================================================================
# bench.tcl    four-phase energy bench deck and results
#=======================================================================

namespace eval egal::bench {
    variable here [file dirname [file normalize [info script]]]
    variable load 10e-15
    # power-clocks by their lag behind the cell's own, in quarter periods
    variable phases {own 0 next 1 opposite 2 previous 3}
}
source [file join $egal::bench::here spice.tcl]
source [file join $egal::bench::here stimulus.tcl]
source [file join $egal::bench::here figures.tcl]
source [file join $egal::bench::here cells.tcl]

#-----------------------------------------------------------------------
# Settings
#-----------------------------------------------------------------------

# under signoff, its corner, header, netlist and folder win
proc egal::bench::signoff_settings {options} {
    if {![info exists ::env(SIGNOFF_HEADER)]} {
        return $options
    }
    foreach {key name} {header HEADER netlist NETLIST dir DIR freq FREQ_MHZ vdd VDD
                        process PROCESS temp TEMP} {
        if {![info exists ::env(SIGNOFF_$name)] || $::env(SIGNOFF_$name) eq ""} {
            error "SIGNOFF_$name is not set"
        }
        dict set options $key $::env(SIGNOFF_$name)
    }
    return $options
}

# -key value pairs over defaults
proc egal::bench::parse_options {arguments defaults usage} {
    if {[llength $arguments] % 2} {
        error $usage
    }
    set options $defaults
    foreach {key value} $arguments {
        set name [string range $key 1 end]
        if {[string index $key 0] ne "-" || ![dict exists $options $name]} {
            error "unknown option '$key'\n$usage"
        }
        dict set options $name $value
    }
    return $options
}

# corner options
proc egal::bench::check_numbers {options} {
    foreach key {vdd freq steps} {
        set value [dict get $options $key]
        if {![string is double -strict $value] || $value <= 0} {
            error "-$key must be a positive number, got '$value'"
        }
    }
    if {![string is double -strict [dict get $options temp]]} {
        error "-temp must be a number, got '[dict get $options temp]'"
    }
    return $options
}

# corner and run options, every core by default
proc egal::bench::check_options {options} {
    check_numbers $options
    if {[dict get $options jobs] eq ""} {
        dict set options jobs [egal::spice::cores]
    }
    return $options
}

#-----------------------------------------------------------------------
# Netlist
#-----------------------------------------------------------------------

# ports of the cell's subcircuit, with continuation lines joined
proc egal::bench::ports {netlist cell} {
    set text [egal::spice::read_netlist $netlist]
    if {[catch {egal::spice::subcircuit $text $cell} lines]} {
        error "netlist '$netlist' holds no subcircuit '$cell'"
    }
    regexp -nocase {^\s*\.subckt\s+\S+\s*(.*)$} [lindex $lines 0] -> rest
    set ports {}
    foreach word $rest {
        if {[string first = $word] >= 0} {
            break
        }
        lappend ports $word
    }
    return $ports
}

# node of every port in the bench
proc egal::bench::connections {cell ports} {
    set inputs [egal::cells::inputs $cell]
    set expected {Y Y_N PC VDD VSS}
    foreach input $inputs {
        lappend expected $input ${input}_N
    }
    foreach port $expected {
        if {$port ni $ports} {
            error "cell '$cell' has no port $port"
        }
    }
    if {[llength $ports] != [llength $expected]} {
        error "cell '$cell' has ports '$ports', expected [lsort $expected]"
    }
    set nodes {}
    foreach port $ports {
        lappend nodes [expr {$port eq "VSS" ? 0 : [string tolower $port]}]
    }
    return $nodes
}

#-----------------------------------------------------------------------
# Deck
#-----------------------------------------------------------------------

# Output loads in farads: to ground on each rail, from each rail to the
# four power-clocks in the order of egal::bench::phases, and between the
# rails. The default is the plain 10 fF to ground on each.
proc egal::bench::loads {{given {}}} {
    variable load
    set loads [dict create y $load y_n $load y_pc {0 0 0 0} y_n_pc {0 0 0 0} cross 0]
    dict for {key value} $given {
        if {![dict exists $loads $key]} {
            error "unknown load '$key', expected one of [join [dict keys $loads] {, }]"
        }
        set count [expr {$key in {y_pc y_n_pc} ? 4 : 1}]
        if {[llength $value] != $count} {
            error "load '$key' needs $count values, got '$value'"
        }
        foreach number $value {
            if {![egal::spice::is_number $number]} {
                error "load '$key' is not a number: '$number'"
            }
        }
        dict set loads $key $value
    }
    return $loads
}

# Loads given in fF, checked as egal::bench::loads checks them, in F
proc egal::bench::femto_loads {given} {
    loads $given
    return [loads [dict map {key value} $given {lmap femto $value {expr {$femto * 1e-15}}}]]
}

# node of a power-clock by its name in egal::bench::phases
proc egal::bench::pc_node {phase} {
    return [expr {$phase eq "own" ? "pc" : "pc_$phase"}]
}

# options: cell header netlist level frequency steps, and loads and
# driver, a dict of cell and netlist for the cell that drives every input
# pair from the previous phase (none: ideal rails)
proc egal::bench::deck {options} {
    variable phases
    set loads [loads [expr {[dict exists $options loads] ? [dict get $options loads] : {}}]]
    set driver [expr {[dict exists $options driver] ? [dict get $options driver] : {}}]
    dict with options {}
    set period [expr {1e-6 / $frequency}]
    set quarter [expr {$period / 4.0}]
    set inputs [egal::cells::inputs $cell]
    set count [llength $inputs]
    set states [egal::stimulus::states $count]
    set cycles [llength $states]
    set nodes [connections $cell [ports $netlist $cell]]

    set lines [list "* energy bench: $cell at $frequency MHz" ""]
    lappend lines ".include $header" ".include $netlist" \
        ".options reltol=1e-4" ""
    lappend lines "Xcell [join $nodes { }] $cell" "Vvdd vdd 0 $level"

    # every power-clock is driven, and its energy counted, loaded or not
    set terms {"v(vdd) * i(vvdd)"}
    foreach {phase lag} $phases {
        set node [pc_node $phase]
        lappend lines [egal::stimulus::power_clock V$node $node $period $level $lag]
        lappend terms "v($node) * i(v$node)"
    }

    # output loads
    foreach rail {y y_n} {
        lappend lines [format "C%s %s 0 %.6g" $rail $rail [dict get $loads $rail]]
        foreach {phase lag} $phases value [dict get $loads ${rail}_pc] {
            if {$value != 0} {
                set node [pc_node $phase]
                lappend lines [format "C%s_%s %s %s %.6g" $rail $node $rail $node $value]
            }
        }
    }
    if {[dict get $loads cross] != 0} {
        lappend lines [format "Ccross y y_n %.6g" [dict get $loads cross]]
    }
    if {[dict size $driver] == 0} {
        lappend lines {*}[egal::stimulus::inputs $inputs $states $period $level]
    } else {
        lappend lines {*}[drivers $driver $netlist $inputs $states $period $level]
    }

    # One step past the last period, so that the last end-of-recovery
    # samples lie inside the run.
    lappend lines "" ".control" \
        [format "tran %.6g %.6g 0 %.6g" [expr {$period / $steps}] \
            [expr {($cycles + 1.0 / $steps) * $period}] [expr {$period / $steps}]] \
        "let energy = -([join $terms { + }])" \
        "let work_y = v(pc) * deriv(v(y))" \
        "let work_y_n = v(pc) * deriv(v(y_n))"
    for {set i 1} {$i < $cycles} {incr i} {
        set start [expr {$i * $period}]
        lappend lines \
            [format "meas tran e%d integ energy from=%.9g to=%.9g" $i $start [expr {$start + $period}]] \
            [format "meas tran yi%d find v(y) at=%.9g" $i [expr {$start + $quarter}]] \
            [format "meas tran yni%d find v(y_n) at=%.9g" $i [expr {$start + $quarter}]] \
            [format "meas tran yh%d find v(y) at=%.9g" $i [expr {$start + 2.5 * $quarter}]] \
            [format "meas tran ynh%d find v(y_n) at=%.9g" $i [expr {$start + 2.5 * $quarter}]] \
            [format "meas tran yr%d find v(y) at=%.9g" $i [expr {$start + $period}]] \
            [format "meas tran ynr%d find v(y_n) at=%.9g" $i [expr {$start + $period}]] \
            [format "meas tran wy%d integ work_y from=%.9g to=%.9g" $i $start [expr {$start + $period}]] \
            [format "meas tran wyn%d integ work_y_n from=%.9g to=%.9g" $i $start [expr {$start + $period}]]
    }
    lappend lines "echo bench done" "quit" ".endc" ".end"
    return [join $lines \n]\n
}

# One driver cell a pair on a power-clock and supply of its own, so that
# its energy is not counted, fed by ideal rails a quarter period ahead.
proc egal::bench::drivers {driver netlist inputs states period level} {
    foreach key {cell netlist} {
        if {![dict exists $driver $key]} {
            error "driver has no $key"
        }
    }
    set cell [dict get $driver cell]
    if {[egal::cells::inputs $cell] ne "A"} {
        error "driver '$cell' is not a one-input cell"
    }
    set path [file normalize [dict get $driver netlist]]
    set ports [ports $path $cell]
    set lines [list "" "* drivers, $cell on the previous phase"]
    if {$path ne [file normalize $netlist]} {
        lappend lines ".include $path"
    }
    lappend lines [egal::stimulus::power_clock Vpc_drive pc_drive $period $level 3] \
        "Vvdd_drive vdd_drive 0 $level"
    foreach input $inputs {
        set node [string tolower $input]
        set map [dict create Y $node Y_N ${node}_n A in_$node A_N in_${node}_n \
            PC pc_drive VDD vdd_drive VSS 0]
        set nodes {}
        foreach port $ports {
            if {![dict exists $map $port]} {
                error "driver '$cell' has an unexpected port $port"
            }
            lappend nodes [dict get $map $port]
        }
        if {[llength $nodes] != [dict size $map]} {
            error "driver '$cell' has ports '$ports', expected [lsort [dict keys $map]]"
        }
        lappend lines "Xdrive_$node [join $nodes { }] $cell"
    }
    # The drivers evaluate one state more, the second, which follows the
    # last in a cyclic sequence, so that the last cycle's inputs are
    # discharged in its recovery as in a long run.
    set states [list {*}$states [lindex $states 1]]
    lappend lines {*}[egal::stimulus::inputs $inputs $states $period $level in_ 1]
    return $lines
}

#-----------------------------------------------------------------------
# Results
#-----------------------------------------------------------------------

proc egal::bench::measure_names {cycles} {
    set names {}
    for {set i 1} {$i < $cycles} {incr i} {
        lappend names e$i yi$i yni$i yh$i ynh$i yr$i ynr$i wy$i wyn$i
    }
    return $names
}

# Figures from the ngspice log: energies in fJ, one per transition, and
# the output samples against their expected rails. signed lets a cycle
# energy fall to zero or below (egal::figures::statistics).
proc egal::bench::results {cell level text {signed 0}} {
    set count [llength [egal::cells::inputs $cell]]
    set states [egal::stimulus::states $count]
    set cycles [llength $states]
    set values [egal::spice::measures $text [measure_names $cycles]]

    set energies {}
    set idle {}
    set hold {}
    set rows {}
    for {set i 1} {$i < $cycles} {incr i} {
        set energy [expr {[dict get $values e$i] * 1e15}]
        lappend energies $energy
        set state [lindex $states $i]
        set high [expr {[egal::cells::evaluate $cell $state] * $level}]
        set low [expr {$level - $high}]
        lappend idle [list [dict get $values yi$i] 0] [list [dict get $values yni$i] 0]
        lappend hold [list [dict get $values yh$i] $high] [list [dict get $values ynh$i] $low]
        lappend rows [list $i [lindex $states [expr {$i - 1}]] $state $energy \
            [dict get $values yi$i] [dict get $values yni$i] \
            [dict get $values yh$i] [dict get $values ynh$i] $high $low \
            [dict get $values yr$i] [dict get $values ynr$i] \
            [dict get $values wy$i] [dict get $values wyn$i]]
    }
    set figures [egal::figures::statistics $energies [expr {$cycles - 1}] $signed]
    dict set figures idle_errors [egal::figures::output_errors $idle $level]
    dict set figures hold_errors [egal::figures::output_errors $hold $level]
    dict set figures errors [expr {[dict get $figures idle_errors] + [dict get $figures hold_errors]}]
    dict set figures cycles $rows
    return $figures
}

#-----------------------------------------------------------------------
# Output files
#-----------------------------------------------------------------------

# Per-cycle energies and output samples (volts), expected hold levels,
# the outputs at the end of recovery, and the work of PC on each
# output's own charge, the integral of v(pc) dv(y) (volts squared).
proc egal::bench::write_energies {path rows} {
    set handle [open $path w]
    puts $handle [format "%-6s %-5s %-5s %-10s %-10s %-10s %-10s %-10s %-6s %-6s %-10s %-10s %-10s %s" \
        cycle from to energy_fJ y_idle y_n_idle y_hold y_n_hold y_exp y_n_exp y_end y_n_end \
        y_work y_n_work]
    foreach row $rows {
        puts $handle [format "%-6d %-5d %-5d %-10.5f %-10.5f %-10.5f %-10.5f %-10.5f %-6.3f %-6.3f %-10.5f %-10.5f %-10.6f %.6f" {*}$row]
    }
    close $handle
}

# figure lines as signoff reads them
proc egal::bench::print_figures {figures} {
    puts [format "eav_fj = %.5f" [dict get $figures eav]]
    puts [format "ned_pct = %.5f" [dict get $figures ned]]
    puts [format "nsd_pct = %.5f" [dict get $figures nsd]]
    puts [format "output_errors = %d" [dict get $figures errors]]
}
