#=======================================================================
# bench.tcl    four-phase energy bench deck and results
#=======================================================================

namespace eval egal::bench {
    variable here [file dirname [file normalize [info script]]]
    variable load 10e-15
}
source [file join $egal::bench::here spice.tcl]
source [file join $egal::bench::here stimulus.tcl]
source [file join $egal::bench::here figures.tcl]
source [file join $egal::bench::here cells.tcl]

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

# options: cell header netlist level frequency steps
proc egal::bench::deck {options} {
    variable load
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
    lappend lines "Xcell [join $nodes { }] $cell" \
        "Cy y 0 $load" "Cyn y_n 0 $load" \
        "Vvdd vdd 0 $level" \
        [egal::stimulus::power_clock Vpc pc $period $level]
    lappend lines {*}[egal::stimulus::inputs $inputs $states $period $level]

    lappend lines "" ".control" \
        [format "tran %.6g %.6g 0 %.6g" [expr {$period / $steps}] \
            [expr {$cycles * $period}] [expr {$period / $steps}]] \
        "let energy = -(v(pc) * i(vpc) + v(vdd) * i(vvdd))"
    for {set i 1} {$i < $cycles} {incr i} {
        set start [expr {$i * $period}]
        lappend lines \
            [format "meas tran e%d integ energy from=%.9g to=%.9g" $i $start [expr {$start + $period}]] \
            [format "meas tran yi%d find v(y) at=%.9g" $i [expr {$start + $quarter}]] \
            [format "meas tran yni%d find v(y_n) at=%.9g" $i [expr {$start + $quarter}]] \
            [format "meas tran yh%d find v(y) at=%.9g" $i [expr {$start + 2.5 * $quarter}]] \
            [format "meas tran ynh%d find v(y_n) at=%.9g" $i [expr {$start + 2.5 * $quarter}]]
    }
    lappend lines "echo bench done" "quit" ".endc" ".end"
    return [join $lines \n]\n
}

#-----------------------------------------------------------------------
# Results
#-----------------------------------------------------------------------

proc egal::bench::measure_names {cycles} {
    set names {}
    for {set i 1} {$i < $cycles} {incr i} {
        lappend names e$i yi$i yni$i yh$i ynh$i
    }
    return $names
}

# Figures from the ngspice log: energies in fJ, one per transition, and
# the output samples against their expected rails.
proc egal::bench::results {cell level text} {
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
            [dict get $values yh$i] [dict get $values ynh$i] $high $low]
    }
    set figures [egal::figures::statistics $energies [expr {$cycles - 1}]]
    dict set figures idle_errors [egal::figures::output_errors $idle $level]
    dict set figures hold_errors [egal::figures::output_errors $hold $level]
    dict set figures errors [expr {[dict get $figures idle_errors] + [dict get $figures hold_errors]}]
    dict set figures cycles $rows
    return $figures
}
