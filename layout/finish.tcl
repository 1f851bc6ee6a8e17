#=======================================================================
# finish.tcl    ports, pins and LEF properties of an egal cell
#=======================================================================

# inputs: net layer x0 y0 x1 y1 ... from egal::crossbar or egal::pin
# outputs: net x0 y0 x1 y1 ... from egal::lines
proc egal::finish {outputs inputs} {
    variable width

    check_sides

    set index 1
    foreach net {Y Y_N} {
        set found [lsearch -exact $outputs $net]
        if {$found < 0 || $found % 5} {
            error "output '$net' has no line"
        }
        lassign [lrange $outputs [expr {$found + 1}] [expr {$found + 4}]] x0 y0 x1 y1
        label_port $net metal2 $x0 $y0 $x1 $y1 $index output signal
        incr index
    }

    # inputs in pin order: true rail before its complement
    set names {}
    foreach {net layer x0 y0 x1 y1} $inputs {
        lappend names $net
    }
    foreach net [pin_order $names] {
        set found [lsearch -exact $names $net]
        lassign [lrange $inputs [expr {6 * $found + 1}] [expr {6 * $found + 5}]] layer x0 y0 x1 y1
        label_port $net $layer $x0 $y0 $x1 $y1 $index input signal
        incr index
    }
    template_ports $index

    # the PC access pads are further shapes of the PC pin
    variable pc_pads
    if {[llength $pc_pads] != 2} {
        error "a cell needs a PC access pad at each end"
    }
    foreach rectangle $pc_pads {
        label_port PC metal2 {*}$rectangle $index input clock
    }

    property LEFclass CORE
    property LEFsite CoreSite
    property LEFsymmetry "X Y"
}

proc egal::pin_order {names} {
    set order {}
    foreach net [lsort $names] {
        if {[string match *_N $net]} {
            continue
        }
        if {[lsearch -exact $names ${net}_N] < 0} {
            error "input '$net' has no complement rail"
        }
        lappend order $net ${net}_N
    }
    if {[llength $order] != [llength $names]} {
        error "inputs '$names' are not in dual-rail pairs"
    }
    return $order
}
