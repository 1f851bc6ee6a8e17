#=======================================================================
# crossbar.tcl    two-pair input crossbar of the central cells
#=======================================================================

#-----------------------------------------------------------------------
# Swap of a pair on neighbouring tracks
#-----------------------------------------------------------------------

# contacts of the crossing rail
proc egal::swap_ends {x} {
    return [list [expr {$x - 0.39}] [expr {$x + 0.39}]]
}

# Metal1 step and poly crossing
proc egal::swap_step {x ylow yhigh} {
    lassign [swap_ends $x] before after
    vbar metal1 $x 0.08 [expr {$ylow - 0.08}] [expr {$yhigh + 0.08}]
    polycont $before $yhigh h
    set middle [expr {($ylow + $yhigh) / 2.0}]
    poly_column $before $middle $yhigh
    hbar poly $middle 0.065 [expr {$before - 0.065}] [expr {$after + 0.065}]
    poly_column $after $ylow $middle
    polycont $after $ylow h
}

#-----------------------------------------------------------------------
# Input crossbar above the PC bar
#-----------------------------------------------------------------------

# stretch outwards, short of the inverter
proc egal::stretch {segment other side} {
    variable bus_limits
    lassign $segment x0 x1
    set short [expr {([lindex $other 1] - [lindex $other 0]) - ($x1 - $x0)}]
    if {$short <= 0} {
        return $segment
    }
    if {$side eq "right"} {
        set x1 [expr {$x1 + $short}]
        if {[dict exists $bus_limits right]} {
            set x1 [expr {max([lindex $segment 1], min($x1, [dict get $bus_limits right]))}]
        }
    } else {
        set x0 [expr {$x0 - $short}]
        if {[dict exists $bus_limits left]} {
            set x0 [expr {min([lindex $segment 0], max($x0, [dict get $bus_limits left]))}]
        }
    }
    return [list $x0 $x1]
}

# buses: net track ... for the left region
proc egal::crossbar {buses} {
    variable gates_by_net
    variable twist_x

    if {$twist_x eq ""} {
        error "the input buses have no twist"
    }
    foreach net [array names gates_by_net] {
        set found [lsearch -exact $buses $net]
        if {$found < 0 || $found % 2} {
            error "gate net '$net' has no bus"
        }
    }

    # tracks on each side of the twist
    array set left {}
    array set right {}
    foreach {net track} $buses {
        set left($net) $track
    }
    set pairs {}
    foreach {net track} $buses {
        if {[string match *_N $net]} {
            continue
        }
        if {![info exists left(${net}_N)]} {
            error "input '$net' has no complement rail on a bus"
        }
        set right($net) $left(${net}_N)
        set right(${net}_N) $left($net)
        lappend pairs $net ${net}_N
    }

    # gate columns up to their track
    set ptop [network_top]
    array set ends {}
    foreach {net track} $buses {
        if {![info exists gates_by_net($net)]} {
            error "input '$net' drives no gate"
        }
        foreach x $gates_by_net($net) {
            set y [track_y [expr {$x < $twist_x ? $left($net) : $right($net)}]]
            poly_column $x $ptop $y
            polycont $x $y h
            lappend ends($net,[expr {$x < $twist_x ? "left" : "right"}]) $x
        }
    }

    # buses and the swap of each pair
    set result {}
    foreach {net partner} $pairs {
        set low $net
        set high $partner
        if {[track_y $left($net)] > [track_y $left($partner)]} {
            set low $partner
            set high $net
        }
        set ylow [track_y $left($low)]
        set yhigh [track_y $left($high)]
        if {$yhigh - $ylow > 0.40} {
            error "inputs '$net' and '$partner' must sit on neighbouring tracks"
        }
        lassign [swap_ends $twist_x] before after
        foreach side {left right} {
            foreach member [list $low $high] {
                if {![info exists ends($member,$side)]} {
                    error "input '$member' has no gate on the $side of the twist"
                }
            }
        }

        # low rail: up in Metal1 at the twist
        set low_left [list [expr {[tcl::mathfunc::min {*}$ends($low,left)] - 0.13}] [expr {$twist_x + 0.08}]]
        set low_right [list [expr {$twist_x - 0.08}] [expr {[tcl::mathfunc::max {*}$ends($low,right)] + 0.13}]]

        # high rail: down in poly under the step
        set high_left [list [expr {[tcl::mathfunc::min {*}$ends($high,left)] - 0.13}] [expr {$before + 0.13}]]
        set high_right [list [expr {$after - 0.13}] [expr {[tcl::mathfunc::max {*}$ends($high,right)] + 0.13}]]

        # high rail stretched where shorter
        set high_right [stretch $high_right $low_left right]
        set high_left [stretch $high_left $low_right left]

        hbar metal1 $ylow 0.08 {*}$low_left
        hbar metal1 $yhigh 0.08 {*}$low_right
        hbar metal1 $yhigh 0.08 {*}$high_left
        hbar metal1 $ylow 0.08 {*}$high_right
        swap_step $twist_x $ylow $yhigh
        lappend result $low metal1 [lindex $low_left 0] [expr {$ylow - 0.08}] [lindex $low_left 1] [expr {$ylow + 0.08}]
        lappend result $high metal1 [lindex $high_left 0] [expr {$yhigh - 0.08}] [lindex $high_left 1] [expr {$yhigh + 0.08}]
    }
    return $result
}
