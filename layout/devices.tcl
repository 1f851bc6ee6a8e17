#=======================================================================
# devices.tcl    device strips, contacts and wiring for egal cells
#=======================================================================

namespace eval egal {
    variable slot_pitch   0.51
    variable slot_origin  0.30
    variable gate_length  0.13
    variable gate_endcap  0.18
    variable cont_size    0.16
    variable min_width    0.30

    # collected while a cell is drawn
    variable gates_by_net
    variable line_vias
    array set gates_by_net {}
    array set line_vias {}
}

#-----------------------------------------------------------------------
# Positions
#-----------------------------------------------------------------------

proc egal::slot_x {slot} {
    variable slot_pitch
    variable slot_origin
    return [expr {$slot_origin + $slot * $slot_pitch}]
}

proc egal::gate_x {slot} {
    variable slot_pitch
    return [expr {[slot_x $slot] + $slot_pitch / 2.0}]
}

proc egal::row_bottom {row} {
    variable nrow_bottom
    variable prow_bottom
    switch -- $row {
        n {return $nrow_bottom}
        p {return $prow_bottom}
        default {error "unknown device row '$row', expected n or p"}
    }
}

proc egal::contact_y {row} {
    variable min_width
    return [expr {[row_bottom $row] + $min_width / 2.0}]
}

proc egal::reset {} {
    variable gates_by_net
    variable line_vias
    variable drawn
    variable width
    set drawn {}
    set width 0
    array unset gates_by_net
    array unset line_vias
    array set gates_by_net {}
    array set line_vias {}
}

#-----------------------------------------------------------------------
# Primitives
#-----------------------------------------------------------------------

proc egal::vbar {layer x half y0 y1} {
    rect $layer [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
}

proc egal::hbar {layer y half x0 x1} {
    rect $layer $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]
}

proc egal::poly_column {x y0 y1} {
    variable gate_length
    vbar poly $x [expr {$gate_length / 2.0}] $y0 $y1
}

# orient h: metal runs sideways out of the cut, v: up and down
proc egal::polycont {x y {orient h}} {
    rect poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    if {$orient eq "h"} {
        rect metal1 [expr {$x - 0.13}] [expr {$y - 0.08}] [expr {$x + 0.13}] [expr {$y + 0.08}]
    } else {
        rect metal1 [expr {$x - 0.08}] [expr {$y - 0.13}] [expr {$x + 0.08}] [expr {$y + 0.13}]
    }
    rect pc [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
}

# Metal1 pad, Via1 and Metal2 pad centred on (x, y). A pad that carries
# nothing else needs the full 0.35 um width to meet the Metal1 area rule.
proc egal::via1 {x y {pad 0.35}} {
    set half [expr {$pad / 2.0}]
    rect metal1 [expr {$x - $half}] [expr {$y - 0.13}] [expr {$x + $half}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.145}] [expr {$y - 0.10}] [expr {$x + 0.145}] [expr {$y + 0.10}]
    rect via1 [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}]
}

#-----------------------------------------------------------------------
# Device strip
#-----------------------------------------------------------------------

# spec alternates node and gate names, starting and ending with a node;
# node k sits on slot first+k and every node is contacted
proc egal::strip {row first spec} {
    variable min_width
    variable gate_length
    variable gate_endcap

    set count [llength $spec]
    if {$count < 3 || $count % 2 == 0} {
        error "strip needs node gate node ... node, got '$spec'"
    }
    set diff [expr {$row eq "n" ? "ndiff" : "pdiff"}]
    set fet  [expr {$row eq "n" ? "nmos" : "pmos"}]
    set cont [expr {$row eq "n" ? "ndc" : "pdc"}]
    set y0 [row_bottom $row]
    set y1 [expr {$y0 + $min_width}]
    set yc [contact_y $row]
    set nodes [expr {($count + 1) / 2}]
    set last [expr {$first + $nodes - 1}]

    rect $diff [expr {[slot_x $first] - 0.15}] $y0 [expr {[slot_x $last] + 0.15}] $y1

    set half [expr {$gate_length / 2.0}]
    set result {}
    for {set k 0} {$k < $count} {incr k} {
        set name [lindex $spec $k]
        set slot [expr {$first + $k / 2}]
        if {$k % 2 == 0} {
            set x [slot_x $slot]
            rect metal1 [expr {$x - 0.13}] [expr {$yc - 0.08}] [expr {$x + 0.13}] [expr {$yc + 0.08}]
            rect $cont [expr {$x - 0.08}] [expr {$yc - 0.08}] [expr {$x + 0.08}] [expr {$yc + 0.08}]
            lappend result node $name $slot $x
        } else {
            set x [gate_x $slot]
            poly_column $x [expr {$y0 - $gate_endcap}] [expr {$y1 + $gate_endcap}]
            rect $fet [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
            lappend result gate $name $slot $x
        }
    }
    return $result
}

#-----------------------------------------------------------------------
# Node wiring in the lower row
#-----------------------------------------------------------------------

# stub from a lower-row contact to a horizontal track
proc egal::stub_to {x y} {
    set yc [contact_y n]
    if {$y < $yc} {
        vbar metal1 $x 0.08 [expr {$y - 0.08}] [expr {$yc + 0.08}]
    } else {
        vbar metal1 $x 0.08 [expr {$yc - 0.08}] [expr {$y + 0.08}]
    }
}

proc egal::to_bar {x} {
    variable pc_track_y
    vbar metal1 $x 0.08 [expr {[contact_y n] - 0.08}] $pc_track_y
}

proc egal::to_rail {x} {
    vbar metal1 $x 0.08 0 [expr {[contact_y n] + 0.08}]
}

# lower-row via and the Metal2 stub to the Y or Y_N line
proc egal::to_line {net x {pad 0.35}} {
    variable line_y
    variable line_yn
    variable line_vias
    variable via_row_n
    set y $via_row_n
    via1 $x $y $pad
    switch -- $net {
        Y   {vbar metal2 $x 0.10 $y [expr {$line_y + 0.10}]}
        Y_N {vbar metal2 $x 0.10 [expr {$line_yn - 0.10}] $y}
        default {error "no Metal2 line for net '$net'"}
    }
    lappend line_vias($net) $x
}

proc egal::track_y {name} {
    variable track_down
    variable track_up
    variable track_u1
    variable track_u2
    variable track_u3
    variable track_u4
    switch -- $name {
        down {return $track_down}
        up   {return $track_up}
        u1   {return $track_u1}
        u2   {return $track_u2}
        u3   {return $track_u3}
        u4   {return $track_u4}
        default {error "unknown track '$name'"}
    }
}

# Draw one evaluation network. spec: node gate ... node, with | between
# strips; wiring maps each node to bar, rail, Y, Y_N, down or up.
proc egal::network {first spec wiring} {
    variable gates_by_net

    set strips {}
    set current {}
    foreach item $spec {
        if {$item eq "|"} {
            lappend strips $current
            set current {}
        } else {
            lappend current $item
        }
    }
    lappend strips $current

    array set slots {}
    set slot $first
    foreach part $strips {
        foreach {kind name where x} [strip n $slot $part] {
            if {$kind eq "gate"} {
                lappend gates_by_net($name) $x
                continue
            }
            if {![dict exists $wiring $name]} {
                error "node '$name' has no wiring"
            }
            set how [dict get $wiring $name]
            switch -- $how {
                bar  {to_bar $x}
                rail {to_rail $x}
                Y - Y_N {to_line $how $x}
                down - up {
                    stub_to $x [track_y $how]
                    lappend slots($name) $x
                }
                default {error "node '$name': unknown wiring '$how'"}
            }
        }
        set slot [expr {$where + 1}]
    }

    foreach name [array names slots] {
        set xs [lsort -real $slots($name)]
        if {[llength $xs] < 2} {
            error "internal node '$name' has a single contact"
        }
        hbar metal1 [track_y [dict get $wiring $name]] 0.08 [expr {[lindex $xs 0] - 0.08}] [expr {[lindex $xs end] + 0.08}]
    }
    return $slot
}

#-----------------------------------------------------------------------
# Latch: N1, N2 below the PC bar, P1, P2 above it
#-----------------------------------------------------------------------

# slots first .. first+4; the outer slots hold the line vias of the
# gate columns
proc egal::latch {first} {
    variable track_up
    variable track_u3
    variable gate_endcap
    variable min_width

    set s0 [slot_x $first]
    set s1 [slot_x [expr {$first + 1}]]
    set s2 [slot_x [expr {$first + 2}]]
    set s3 [slot_x [expr {$first + 3}]]
    set s4 [slot_x [expr {$first + 4}]]
    set g1 [gate_x [expr {$first + 1}]]
    set g2 [gate_x [expr {$first + 2}]]

    strip n [expr {$first + 1}] {Y Y_N VSS Y Y_N}
    strip p [expr {$first + 1}] {Y Y_N PC Y Y_N}

    # gate columns through the PC gap
    set ntop [expr {[row_bottom n] + $min_width + $gate_endcap}]
    set pbottom [expr {[row_bottom p] - $gate_endcap}]
    poly_column $g1 $ntop $pbottom
    poly_column $g2 $ntop $pbottom

    # N1/N2 sources and P1/P2 sources
    to_rail $s2
    vbar metal1 $s2 0.08 [egal::pc_bar_top] [contact_y p]

    # Y: lower and upper drains share one Metal2 riser through the Y line
    to_line Y $s1
    via1 $s1 [contact_y p]
    vbar metal2 $s1 0.10 [contact_y n] [contact_y p]

    # Y_N: lower drain to its line
    to_line Y_N $s3

    # gate columns to the lines through the outer slots
    polycont $g1 $track_up h
    hbar metal1 $track_up 0.08 [expr {$s0 - 0.105}] $g1
    vbar metal1 $s0 0.105 [contact_y n] $track_up
    to_line Y_N $s0 0.29

    polycont $g2 $track_up h
    hbar metal1 $track_up 0.08 $g2 [expr {$s4 + 0.105}]
    vbar metal1 $s4 0.105 [contact_y n] $track_up
    to_line Y $s4 0.29

    # P2 drain to the Y_N column above the pMOS
    set ptop [expr {[row_bottom p] + $min_width}]
    poly_column $g1 $ptop $track_u3
    polycont $g1 $track_u3 h
    stub_up_p $s3 $track_u3
    hbar metal1 $track_u3 0.08 $g1 $s3
}

proc egal::pc_bar_top {} {
    variable pc_track_y
    variable pc_bar_width
    return [expr {$pc_track_y + $pc_bar_width / 2.0}]
}

proc egal::stub_up_p {x y} {
    vbar metal1 $x 0.08 [expr {[contact_y p] - 0.08}] [expr {$y + 0.08}]
}

#-----------------------------------------------------------------------
# Input crossbar above the PC bar
#-----------------------------------------------------------------------

# buses: net track ... ; each gate column of a net rises to its track
proc egal::crossbar {buses} {
    variable gates_by_net
    variable min_width
    variable gate_endcap

    set ptop [expr {[row_bottom n] + $min_width + $gate_endcap}]
    set result {}
    foreach {net track} $buses {
        if {![info exists gates_by_net($net)]} {
            error "input '$net' drives no gate"
        }
        set y [track_y $track]
        set xs [lsort -real $gates_by_net($net)]
        foreach x $xs {
            poly_column $x $ptop $y
            polycont $x $y h
        }
        set x0 [expr {[lindex $xs 0] - 0.13}]
        set x1 [expr {[lindex $xs end] + 0.13}]
        hbar metal1 $y 0.08 $x0 $x1
        lappend result $net $x0 [expr {$y - 0.08}] $x1 [expr {$y + 0.08}]
    }
    foreach net [array names gates_by_net] {
        if {[lsearch -exact $buses $net] < 0 || [lsearch -exact $buses $net] % 2} {
            error "gate net '$net' has no bus"
        }
    }
    return $result
}

#-----------------------------------------------------------------------
# Output lines on Metal2
#-----------------------------------------------------------------------

proc egal::lines {} {
    variable line_vias
    variable line_y
    variable line_yn
    set result {}
    foreach {net y} [list Y $line_y Y_N $line_yn] {
        if {![info exists line_vias($net)]} {
            error "no via reaches the $net line"
        }
        set xs [lsort -real $line_vias($net)]
        set x0 [expr {[lindex $xs 0] - 0.145}]
        set x1 [expr {[lindex $xs end] + 0.145}]
        hbar metal2 $y 0.10 $x0 $x1
        lappend result $net $x0 [expr {$y - 0.10}] $x1 [expr {$y + 0.10}]
    }
    return $result
}
