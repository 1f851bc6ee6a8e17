#=======================================================================
# routes.tcl    two-deck input access of the wider cells
#=======================================================================

namespace eval egal {
    # Input levels (um). A Metal2 bus keeps 0.41 um from the next and
    # from the Via1 pad of any track that it passes, and the Metal3 level
    # lies on the block's Metal3 grid.
    variable deck_levels {
        s1    2.085
        s2    2.475
        s3    2.865
        s4    3.255
        low   2.435
        high  2.845
        top   3.36
    }

    # Metal1 segments, {net level x0 x1}
    variable segments {}
}

#-----------------------------------------------------------------------
# Positions
#-----------------------------------------------------------------------

proc egal::level {name} {
    variable deck_levels
    if {![dict exists $deck_levels $name]} {
        error "unknown input level '$name', expected one of [dict keys $deck_levels]"
    }
    return [dict get $deck_levels $name]
}

#-----------------------------------------------------------------------
# Pieces of a rail
#-----------------------------------------------------------------------

# Metal1 track between slot positions
proc egal::track {net name x0 x1} {
    variable segments
    set y [level $name]
    set left [expr {[slot_x $x0] - 0.145}]
    set right [expr {[slot_x $x1] + 0.145}]
    hbar metal1 $y 0.08 $left $right
    lappend segments [list $net $y $left $right]
    return [list $left [expr {$y - 0.08}] $right [expr {$y + 0.08}]]
}

# bus on one level
proc egal::bus {name x0 x1 {layer metal2}} {
    set y [level $name]
    set left [expr {[slot_x $x0] - 0.145}]
    set right [expr {[slot_x $x1] + 0.145}]
    hbar $layer $y 0.10 $left $right
    return [list $left [expr {$y - 0.10}] $right [expr {$y + 0.10}]]
}

# Via1 from a track. Its Metal1 pad is only 0.21 um high, so that it
# clears the PC bar and the VDD rail on the outer tracks.
proc egal::upvia {position name} {
    set x [slot_x $position]
    set y [level $name]
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.105}] [expr {$x + 0.145}] [expr {$y + 0.105}]
    rect via1 [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}]
    rect metal2 [expr {$x - 0.145}] [expr {$y - 0.10}] [expr {$x + 0.145}] [expr {$y + 0.10}]
}

# via stack from a track to Metal3
proc egal::stack {position name to} {
    upvia $position $name
    set x [slot_x $position]
    set y [level $name]
    via2 $x $y 0.74
    set y3 [level $to]
    vbar metal3 $x 0.10 [expr {min($y, $y3) - 0.10}] [expr {max($y, $y3) + 0.10}]
}

# Metal2 jog between levels
proc egal::jog {position from to} {
    set y0 [level $from]
    set y1 [level $to]
    vbar metal2 [slot_x $position] 0.10 [expr {min($y0, $y1) - 0.10}] [expr {max($y0, $y1) + 0.10}]
}

# Via2 and its pads. A Metal2 pad that joins no bus must be widened for
# the Metal2 area rule.
proc egal::via2 {x y {pad 0.29}} {
    set half [expr {$pad / 2.0}]
    rect metal2 [expr {$x - $half}] [expr {$y - 0.10}] [expr {$x + $half}] [expr {$y + 0.10}]
    rect via2 [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}]
    rect metal3 [expr {$x - 0.145}] [expr {$y - 0.10}] [expr {$x + 0.145}] [expr {$y + 0.10}]
}

# Metal3 jumper over the Metal2 buses
proc egal::jumper {x0 from x1 to {pads {0.29 0.29}}} {
    set left [slot_x $x0]
    set right [slot_x $x1]
    set y0 [level $from]
    set y1 [level $to]
    via2 $left $y0 [lindex $pads 0]
    via2 $right $y1 [lindex $pads 1]
    if {$left != $right} {
        hbar metal3 $y0 0.10 [expr {min($left, $right) - 0.10}] [expr {max($left, $right) + 0.10}]
    }
    vbar metal3 $right 0.10 [expr {min($y0, $y1) - 0.10}] [expr {max($y0, $y1) + 0.10}]
}

#-----------------------------------------------------------------------
# Pair swap on two neighbouring tracks
#-----------------------------------------------------------------------

# both rails the same length on a track
proc egal::matched {one other low high} {
    set difference [expr {([lindex $one 1] - [lindex $one 0]) - ([lindex $other 1] - [lindex $other 0])}]
    if {abs($difference) > 1e-6} {
        error [format "rails %s and %s differ by %.3f um on one track: the stretch stops short of the inverter" $low $high [expr {abs($difference)}]]
    }
}

# swap at a slot position, low starting below
proc egal::swap {position below above low x0 x1 high y0 y1} {
    variable segments
    set x [slot_x $position]
    set ylow [level $below]
    set yhigh [level $above]
    if {$yhigh - $ylow > 0.40 || $yhigh <= $ylow} {
        error "a swap needs neighbouring tracks, got $below and $above"
    }
    lassign [swap_ends $x] before after

    # outer ends where the gates need them
    set low_left [list [expr {[slot_x $x0] - 0.145}] [expr {$x + 0.08}]]
    set low_right [list [expr {$x - 0.08}] [expr {[slot_x $x1] + 0.145}]]
    set high_left [list [expr {[slot_x $y0] - 0.145}] [expr {$before + 0.13}]]
    set high_right [list [expr {$after - 0.13}] [expr {[slot_x $y1] + 0.145}]]
    foreach piece [list $low_left $low_right $high_left $high_right] {
        if {[lindex $piece 1] <= [lindex $piece 0]} {
            error "a rail of $low and $high has no length on one side of the swap"
        }
    }

    # equal lengths on each track
    set high_right [stretch $high_right $low_left right]
    set low_left [stretch $low_left $high_right left]
    set high_left [stretch $high_left $low_right left]
    set low_right [stretch $low_right $high_left right]
    matched $low_left $high_right $low $high
    matched $low_right $high_left $low $high

    set result {}
    foreach net [list $low $low $high $high] y [list $ylow $yhigh $yhigh $ylow] \
            piece [list $low_left $low_right $high_left $high_right] {
        lassign $piece left right
        hbar metal1 $y 0.08 $left $right
        lappend segments [list $net $y $left $right]
        lappend result $net [list $left [expr {$y - 0.08}] $right [expr {$y + 0.08}]]
    }
    swap_step $x $ylow $yhigh
    return $result
}

#-----------------------------------------------------------------------
# Gate columns
#-----------------------------------------------------------------------

# gate columns up to their tracks
proc egal::land {} {
    variable gates_by_net
    variable segments
    set ptop [network_top]
    foreach net [lsort [array names gates_by_net]] {
        foreach x $gates_by_net($net) {
            set found ""
            foreach segment $segments {
                lassign $segment owner y left right
                if {$owner eq $net && $left <= $x - 0.13 + 1e-6 && $right >= $x + 0.13 - 1e-6} {
                    if {$found ne ""} {
                        error "gate of '$net' at [format %.3f $x] um lies on two of its tracks"
                    }
                    set found $y
                }
            }
            if {$found eq ""} {
                error "gate of '$net' at [format %.3f $x] um has no track of its net above it"
            }
            poly_column $x $ptop $found
            polycont $x $found h
        }
    }
}

# pin rectangle for egal::finish
proc egal::pin {net layer rectangle} {
    return [list $net $layer {*}$rectangle]
}
