#=======================================================================
# arcs.test    fine-step delays where signoff's arcs check is coarse
#=======================================================================

package require Tcl 8.6
package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root char liberty.tcl]

#-----------------------------------------------------------------------
# Helpers
#-----------------------------------------------------------------------

# Liberty values of one table, as a list of rows
proc liberty_table {path cell output group} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set start [string first "cell ($cell)" $text]
    if {$start < 0} {
        error "no cell $cell in $path"
    }
    set start [string first "pin ($output)" $text $start]
    set start [string first "$group (egal_delay)" $text $start]
    if {$start < 0} {
        error "no $group table of $cell $output in $path"
    }
    set open [string first "values (" $text $start]
    set close [string first ");" $text $open]
    set rows {}
    foreach {- row} [regexp -all -inline {"([^"]*)"} [string range $text $open $close]] {
        lappend rows [lmap value [split $row ,] {string trim $value}]
    }
    return $rows
}

# Delay of the slowest state at one PC transition and load, with every
# step of the arc deck cut to 0.01 ns (ns)
proc fine_delay {cell output slew load} {
    set folder [file join [temporaryDirectory] arcs_$cell]
    file mkdir $folder
    set header [egal::spice::header tt 27 1.2 $folder]
    set netlist [file join $::root build extracted $cell.spice]
    set ports [egal::liberty::ports $netlist $cell]
    set column [lsearch -real $egal::liberty::loads $load]
    if {$column < 0} {
        error "load $load is not in the index"
    }
    set slowest 0.0
    foreach state [egal::liberty::states $cell] {
        lassign $state number values value
        if {($value ? "Y" : "Y_N") ne $output} {
            continue
        }
        set deck [egal::liberty::arc_deck $cell $ports $header $netlist $state $slew 1.2]
        regsub -line {^tran .*$} $deck [format "tran 0.01n %.6g 0 0.01n" \
            [dict get [egal::liberty::timing $slew] end]] deck
        set text [egal::liberty::run $folder fine_$number $deck]
        set delay [dict get [lindex [egal::liberty::arc_figures $text 1.2] $column] rise_delay]
        set slowest [expr {max($slowest, $delay)}]
    }
    return $slowest
}

#-----------------------------------------------------------------------
# Points that signoff's arcs check reads from coarse steps
#-----------------------------------------------------------------------

foreach {number cell output load} {
    1 egal_and2  Y   0.005
    2 egal_or2   Y_N 0.01
    3 egal_nand3 Y_N 0.01
} {
    test arcs-1.$number "$cell $output rise at 50 ns and [expr {$load * 1000}] fF within 1 % of a 0.01 ns step" -body {
        set library [file join $root lib egal_tt_1p20V_27C.lib]
        set row [lsearch -real $egal::liberty::slews 50]
        set column [lsearch -real $egal::liberty::loads $load]
        set table [lindex [liberty_table $library $cell $output cell_rise] $row $column]
        set fine [fine_delay $cell $output 50 $load]
        set error [expr {abs($table - $fine) / $fine}]
        if {$error > 0.01} {
            return "table $table ns, fine step $fine ns"
        }
        return ok
    } -result ok
}

test arcs-2.1 {a table that is missing fails} -body {
    liberty_table [file join $root lib egal_tt_1p20V_27C.lib] egal_nokit Y cell_rise
} -returnCodes error -match glob -result {no cell egal_nokit in *}

cleanupTests
