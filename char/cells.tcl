#=======================================================================
# cells.tcl    logic functions of the egal cells
#=======================================================================

namespace eval egal::cells {
    # inputs in order, most significant first, and the true rail's function
    variable functions {
        egal_buf  {{A}   {$A}}
        egal_and2 {{A B} {$A && $B}}
        egal_or2  {{A B} {$A || $B}}
        egal_xor2 {{A B} {$A ^ $B}}
        egal_nand3 {{A B C} {!($A && $B && $C)}}
    }
}

proc egal::cells::names {} {
    variable functions
    return [dict keys $functions]
}

proc egal::cells::inputs {cell} {
    variable functions
    if {![dict exists $functions $cell]} {
        error "no function is known for cell '$cell'"
    }
    return [lindex [dict get $functions $cell] 0]
}

# value of Y for one input state
proc egal::cells::evaluate {cell state} {
    variable functions
    set inputs [inputs $cell]
    set function [lindex [dict get $functions $cell] 1]
    set count [llength $inputs]
    set values [dict create]
    for {set k 0} {$k < $count} {incr k} {
        dict set values [lindex $inputs $k] [expr {($state >> ($count - 1 - $k)) & 1}]
    }
    return [dict with values {expr $function ? 1 : 0}]
}
