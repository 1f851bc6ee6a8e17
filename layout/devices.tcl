#=======================================================================
# devices.tcl    device strips, contacts and wiring for egal cells
#=======================================================================

namespace eval egal {
    variable slot_pitch   0.51
    variable slot_origin  0.27
    variable gate_length  0.13
    variable gate_endcap  0.18
    variable cont_size    0.16
    variable min_width    0.30
    variable tie_contact_y 0.38
    variable latch_width  1.20

    # network device width
    variable network_width 0.30

    # collected while a cell is drawn
    variable gates_by_net
    variable line_vias
    variable line_nets
    variable region left
    variable twist_x ""
    variable riser_x ""
    variable bridged ""
    variable pc_pads {}
    variable bus_limits {}
    array set gates_by_net {}
    array set line_vias {}
    array set line_nets {}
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

# Diffusion bottom and top of a device. An nMOS wider than the row's
# height fills the row and reaches below its contacts.
proc egal::row_span {row width} {
    variable nrow_top
    variable nrow_floor
    set y0 [row_bottom $row]
    set y1 [expr {$y0 + $width}]
    if {$row eq "n" && $y1 > $nrow_top + 1e-9} {
        set y1 $nrow_top
        set y0 [expr {$nrow_top - $width}]
        if {$y0 < $nrow_floor - 1e-9} {
            error [format "nMOS width %.2f um does not fit between %.2f and %.2f um" \
                $width $nrow_floor $nrow_top]
        }
    }
    return [list $y0 $y1]
}

# network end-cap top
proc egal::network_top {} {
    variable network_width
    variable gate_endcap
    return [expr {[lindex [row_span n $network_width] 1] + $gate_endcap}]
}

proc egal::reset {} {
    variable gates_by_net
    variable line_vias
    variable line_nets
    variable drawn
    variable width
    variable region
    variable twist_x
    variable riser_x
    variable bridged
    variable pc_pads
    variable bus_limits
    variable network_width
    variable min_width
    variable segments
    set riser_x ""
    set bridged ""
    set segments {}
    set network_width $min_width
    set drawn {}
    set width 0
    set region left
    set twist_x ""
    set pc_pads {}
    set bus_limits {}
    array unset gates_by_net
    array unset line_vias
    array unset line_nets
    array set gates_by_net {}
    array set line_vias {}
    array set line_nets {}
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
# node k sits on slot first+k and every node is contacted. Contacts keep
# to the row's bottom whatever the width. A gate given as NAME:W is W um
# wide: the diffusion steps down to W over 0.27 um around it, which keeps
# the poly 0.07 um from the diffusion beside the step.
proc egal::strip {row first spec {width ""}} {
    variable min_width
    variable gate_length
    variable gate_endcap

    if {$width eq ""} {
        set width $min_width
    }
    if {$width < $min_width - 1e-9} {
        error "device width $width um is below the kit's $min_width um"
    }
    set count [llength $spec]
    if {$count < 3 || $count % 2 == 0} {
        error "strip needs node gate node ... node, got '$spec'"
    }
    set diff [expr {$row eq "n" ? "ndiff" : "pdiff"}]
    set fet  [expr {$row eq "n" ? "nmos" : "pmos"}]
    set cont [expr {$row eq "n" ? "ndc" : "pdc"}]
    lassign [row_span $row $width] y0 y1
    set yc [contact_y $row]
    set nodes [expr {($count + 1) / 2}]
    set last [expr {$first + $nodes - 1}]

    # gate widths
    set widths {}
    for {set k 1} {$k < $count} {incr k 2} {
        set name [lindex $spec $k]
        set gate_width $width
        if {[regexp {^(.+):([0-9.]+)$} $name -> bare given]} {
            if {$given < $min_width - 1e-9 || $given > $width + 1e-9} {
                error "gate '$bare' width $given um lies outside $min_width to $width um"
            }
            set gate_width $given
        }
        lappend widths $gate_width
    }

    # stepped diffusion
    set x [expr {[slot_x $first] - 0.15}]
    for {set k 0} {$k < [llength $widths]} {incr k} {
        set gate_width [lindex $widths $k]
        if {$gate_width >= $width - 1e-9} {
            continue
        }
        set centre [gate_x [expr {$first + $k}]]
        rect $diff $x $y0 [expr {$centre - 0.135}] $y1
        rect $diff [expr {$centre - 0.135}] $y0 [expr {$centre + 0.135}] [expr {$y0 + $gate_width}]
        set x [expr {$centre + 0.135}]
    }
    rect $diff $x $y0 [expr {[slot_x $last] + 0.15}] $y1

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
            set top [expr {$y0 + [lindex $widths [expr {$k / 2}]]}]
            poly_column $x [expr {$y0 - $gate_endcap}] [expr {$y1 + $gate_endcap}]
            rect $fet [expr {$x - $half}] $y0 [expr {$x + $half}] $top
            regexp {^(.+):[0-9.]+$} $name -> name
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

# Gate of an always-off device, from its column at x down to a poly
# contact under the contact at contact_x and on to the VSS rail. The
# contact sits below the device row, whose bottom is y0, where no
# internal-node track runs.
proc egal::gate_to_rail {x contact_x y0} {
    variable gate_length
    variable gate_endcap
    variable tie_contact_y
    set half [expr {$gate_length / 2.0}]
    set y $tie_contact_y
    if {$y0 - 0.07 < $y + 0.15 - 1e-9} {
        error [format "the diffusion at %.2f um leaves no room for the contact of a gate on VSS" $y0]
    }
    poly_column $x $y [expr {$y0 - $gate_endcap}]

    # one block from the column to the far side of the contact, so no
    # notch is left between them
    set x0 [expr {min($x - $half, $contact_x - 0.15)}]
    set x1 [expr {max($x + $half, $contact_x + 0.15)}]
    rect poly $x0 [expr {$y - 0.15}] $x1 [expr {$y + 0.15}]
    rect pc [expr {$contact_x - 0.08}] [expr {$y - 0.08}] [expr {$contact_x + 0.08}] [expr {$y + 0.08}]
    rect metal1 [expr {$contact_x - 0.13}] 0 [expr {$contact_x + 0.13}] [expr {$y + 0.08}]
}

# Lower-row via and the Metal2 stub to the upper or lower output line.
# Each line carries one net in each region, left and right of the twist.
proc egal::to_line {net level x {pad 0.35}} {
    variable line_upper
    variable line_lower
    variable line_vias
    variable line_nets
    variable via_row_n
    variable region

    set key $region,$level
    if {[info exists line_nets($key)] && $line_nets($key) ne $net} {
        error "the $level line of the $region region carries $line_nets($key), not $net"
    }
    set line_nets($key) $net
    via1 $x $via_row_n $pad
    switch -- $level {
        upper {vbar metal2 $x 0.10 $via_row_n [expr {$line_upper + 0.10}]}
        lower {vbar metal2 $x 0.10 [expr {$line_lower - 0.10}] $via_row_n}
        default {error "no output line '$level', expected upper or lower"}
    }
    lappend line_vias($key) $x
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
# strips; wiring maps each node to bar, rail, down or up (a track for an
# internal node), or to "NET upper" or "NET lower" (an output line). A
# track given as "down wide" runs on one slot past its contact farthest
# from the PC or VSS contact, under that strip's other output contact. A
# strip of gates on VSS alone is drawn at their width, so that a wide
# network leaves room below it for their contacts to the rail.
proc egal::network {first spec wiring} {
    variable gates_by_net
    variable slot_pitch
    variable network_width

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
    set centre ""
    set slot $first
    set ties {}
    foreach part $strips {
        array unset node_at
        array set node_at {}
        set gates {}
        set height [strip_height $part]
        set y0 [lindex [row_span n $height] 0]
        foreach {kind name where x} [strip n $slot $part $height] {
            if {$kind eq "gate"} {
                if {$name eq "VSS"} {
                    lappend gates $where $x
                } else {
                    lappend gates_by_net($name) $x
                }
                continue
            }
            set node_at($where) [list $name $x]
            if {![dict exists $wiring $name]} {
                error "node '$name' has no wiring"
            }
            set how [dict get $wiring $name]
            switch -- [lindex $how 0] {
                bar  {to_bar $x; set centre $x}
                rail {to_rail $x; set centre $x}
                upper - lower {to_line $name [lindex $how 0] $x}
                down - up {
                    stub_to $x [track_y [lindex $how 0]]
                    lappend slots($name) $x
                }
                default {error "node '$name': unknown wiring '$how'"}
            }
        }
        foreach {gate_slot gate_x} $gates {
            set next [expr {$gate_slot + 1}]
            lappend ties [list $gate_x $y0 {*}$node_at($gate_slot) {*}$node_at($next)]
        }
        set slot [expr {$where + 1}]
    }

    # internal-node tracks
    set lower {}
    foreach name [array names slots] {
        set xs [lsort -real $slots($name)]
        if {[llength $xs] < 2} {
            error "internal node '$name' has a single contact"
        }
        set x0 [lindex $xs 0]
        set x1 [lindex $xs end]
        set how [dict get $wiring $name]
        if {[lindex $how 1] eq "wide"} {
            if {$centre eq ""} {
                error "internal node '$name': a wide track needs a PC or VSS contact"
            }
            if {abs($x0 - $centre) > abs($x1 - $centre)} {
                set x0 [expr {$x0 - $slot_pitch}]
            } else {
                set x1 [expr {$x1 + $slot_pitch}]
            }
        } elseif {[llength $how] > 1} {
            error "internal node '$name': unknown track option '[lindex $how 1]'"
        }
        set span [list [expr {$x0 - 0.08}] [expr {$x1 + 0.08}]]
        hbar metal1 [track_y [lindex $how 0]] 0.08 {*}$span
        if {[lindex $how 0] eq "down"} {
            lappend lower $name $span
        }
    }

    # always-off gates to the rail
    foreach tie $ties {
        lassign $tie x y0 left left_x right right_x
        set contact_x [drop_contact $wiring $left $left_x $right $right_x]
        dict for {name span} $lower {
            lassign $span x0 x1
            if {$contact_x + 0.13 + 0.18 > $x0 + 1e-9 && $contact_x - 0.13 - 0.18 < $x1 - 1e-9} {
                error "the rail contact of the gate on VSS between $left and $right lies beside the track of $name"
            }
        }
        gate_to_rail $x $contact_x $y0
    }
    return $slot
}

# diffusion height of a strip
proc egal::strip_height {spec} {
    variable network_width
    set widths {}
    for {set k 1} {$k < [llength $spec]} {incr k 2} {
        set gate [lindex $spec $k]
        if {![regexp {^VSS(?::([0-9.]+))?$} $gate -> width]} {
            return $network_width
        }
        lappend widths [expr {$width eq "" ? $network_width : $width}]
    }
    return [tcl::mathfunc::max {*}$widths]
}

# rail contact of a gate on VSS
proc egal::drop_contact {wiring left left_x right right_x} {
    set outputs {}
    set others {}
    foreach name [list $left $right] node_x [list $left_x $right_x] {
        set how [lindex [dict get $wiring $name] 0]
        if {$how in {upper lower}} {
            lappend outputs $node_x
        } elseif {$how ne "down"} {
            lappend others $node_x
        }
    }
    if {[llength $outputs] == 1} {
        return [lindex $outputs 0]
    }
    if {[llength $outputs] == 0 && [llength $others] == 1} {
        return [lindex $others 0]
    }
    error "a gate on VSS needs one contact beside it without a stub to the lower track, between $left and $right"
}

#-----------------------------------------------------------------------
# Twist of the output lines between D_PC and D_GND
#-----------------------------------------------------------------------

# The twist takes two slots after D_PC's last contact. That contact's net
# is bridged in Metal1 at the device row under the other net's Metal2
# riser, so Y and Y_N each run half their length beside the PC bar.
# shared: D_GND's first contact, two slots on, is the same net and ends
#         the bridge, and the riser stands between the two slots.
# split:  D_GND starts with the other net, so the bridge ends on a via of
#         its own in the second slot, and the riser stands in the first.
# clear:  D_PC ends and D_GND starts on their common contacts, whose
#         stubs to the bar and the rail stand beside the twist. The twist
#         takes three slots, the riser stands in the middle one, and the
#         upper line's net is bridged between two vias of its own.
proc egal::twist {slot {mode shared}} {
    variable region
    variable twist_x
    variable riser_x
    variable bridged
    variable via_row_n
    variable line_upper
    variable line_lower
    variable line_vias
    variable line_nets

    if {$region ne "left"} {
        error "a cell has one twist"
    }
    if {$mode eq "clear"} {
        if {![info exists line_nets(left,upper)]} {
            error "no output contact reaches the upper line before the twist"
        }
        set net $line_nets(left,upper)
        set bridged [list $net upper]
        set riser_x [slot_x [expr {$slot + 1}]]
        set twist_x $riser_x
        set left [expr {$riser_x - 0.565}]
        set right [expr {$riser_x + 0.565}]
        to_line $net upper $left 0.29
        set region right
        to_line $net lower $right 0.29
        hbar metal1 $via_row_n 0.13 $left $right
        vbar metal2 $riser_x 0.10 [expr {$line_lower - 0.10}] [expr {$line_upper + 0.10}]
        return
    }
    set before [slot_x [expr {$slot - 1}]]
    set twist_x [expr {([slot_x $slot] + [slot_x [expr {$slot + 1}]]) / 2.0}]

    # the bridged net is the one whose via sits just before the twist
    set bridged ""
    foreach level {upper lower} {
        if {[info exists line_vias(left,$level)] && [lsearch -real $line_vias(left,$level) $before] >= 0} {
            set bridged [list $line_nets(left,$level) $level]
        }
    }
    if {$bridged eq ""} {
        error "no output contact just before the twist"
    }
    lassign $bridged net level
    set other [expr {$level eq "upper" ? "lower" : "upper"}]

    switch -- $mode {
        shared {
            set riser_x $twist_x
            hbar metal1 $via_row_n 0.13 $before [slot_x [expr {$slot + 2}]]
            set region right
        }
        split {
            set riser_x [slot_x $slot]
            set landing [slot_x [expr {$slot + 1}]]
            hbar metal1 $via_row_n 0.13 $before $landing
            set region right
            to_line $net $other $landing 0.29
        }
        default {error "twist mode '$mode', expected shared, split or clear"}
    }
    vbar metal2 $riser_x 0.10 [expr {$line_lower - 0.10}] [expr {$line_upper + 0.10}]
}

proc egal::line_span {key} {
    variable line_vias
    if {![info exists line_vias($key)]} {
        error "no via reaches the [string map {, " region, "} $key] line"
    }
    set xs [lsort -real $line_vias($key)]
    return [list [expr {[lindex $xs 0] - 0.145}] [expr {[lindex $xs end] + 0.145}]]
}

# Returns the pin rectangles, net x0 y0 x1 y1, of the left region. The
# riser's net runs its lines into the riser; the bridged net's lines stop
# 0.21 um short of it.
proc egal::lines {} {
    variable line_upper
    variable line_lower
    variable line_nets
    variable twist_x
    variable riser_x
    variable bridged

    if {$twist_x eq ""} {
        error "the output lines have no twist"
    }
    foreach key {left,upper left,lower right,upper right,lower} {
        set span($key) [line_span $key]
    }
    foreach level {upper lower} {
        if {$line_nets(left,$level) ne $line_nets(right,[expr {$level eq "upper" ? "lower" : "upper"}])} {
            error "the $level line does not change sides at the twist"
        }
    }

    set result {}
    foreach key {left,upper left,lower right,upper right,lower} {
        lassign [split $key ,] side level
        lassign $span($key) x0 x1
        set reach [expr {$line_nets($key) eq [lindex $bridged 0] ? 0.31 : -0.10}]
        if {$side eq "left"} {
            if {$x1 > $riser_x - 0.355} {
                error "a via of the left region's $level line lies on the twist"
            }
            set x1 [expr {$riser_x - $reach}]
        } else {
            if {$x0 < $riser_x + 0.355} {
                error "a via of the right region's $level line lies on the twist"
            }
            set x0 [expr {$riser_x + $reach}]
        }
        set y [expr {$level eq "upper" ? $line_upper : $line_lower}]
        hbar metal2 $y 0.10 $x0 $x1
        if {$side eq "left"} {
            lappend result $line_nets($key) $x0 [expr {$y - 0.10}] $x1 [expr {$y + 0.10}]
        }
    }
    return $result
}

#-----------------------------------------------------------------------
# Latch: one inverter at each end of the cell
#-----------------------------------------------------------------------

# The latch is split into its two inverters, drawn as mirror images at the
# two ends, so that Y and Y_N see the same wiring. Left: input pad, supply,
# output; right: output, supply, input pad. The output drains share a
# Metal2 riser to the upper line, the input column reaches the lower line
# through the pad slot, and that slot also carries a PC access pad.
proc egal::inverter {side first} {
    variable track_up
    variable gate_endcap
    variable latch_width
    variable min_width
    variable pc_track_y
    variable pc_pads
    variable region

    switch -- $side {
        left {
            set output Y
            set input Y_N
            set pad [slot_x $first]
            set supply [slot_x [expr {$first + 1}]]
            set out [slot_x [expr {$first + 2}]]
            set gate [gate_x [expr {$first + 1}]]
            strip n [expr {$first + 1}] [list VSS $input $output]
            strip p [expr {$first + 1}] [list PC $input $output] $latch_width
        }
        right {
            set output Y_N
            set input Y
            set out [slot_x $first]
            set supply [slot_x [expr {$first + 1}]]
            set pad [slot_x [expr {$first + 2}]]
            set gate [gate_x $first]
            strip n $first [list $output $input VSS]
            strip p $first [list $output $input PC] $latch_width
        }
        default {error "inverter side '$side', expected left or right"}
    }
    if {($side eq "left") != ($region eq "left")} {
        error "the $side inverter lies in the $region region"
    }

    # input column through the PC gap
    set ntop [expr {[row_bottom n] + $min_width + $gate_endcap}]
    set pbottom [expr {[row_bottom p] - $gate_endcap}]
    poly_column $gate $ntop $pbottom

    # input buses keep clear of the pMOS drain pad
    variable bus_limits
    dict set bus_limits $side [expr {$side eq "left" ? $out + 0.355 : $out - 0.355}]

    # sources
    to_rail $supply
    vbar metal1 $supply 0.08 [pc_bar_top] [contact_y p]

    # drains: the lower pad is stretched down to meet the Metal1 area rule
    vbar metal1 $out 0.145 [expr {[track_y down] - 0.08}] [expr {[contact_y n] + 0.15}]
    to_line $output upper $out 0.29
    via1 $out [contact_y p]
    vbar metal2 $out 0.10 [contact_y n] [contact_y p]

    # input column to the lower line
    polycont $gate $track_up h
    hbar metal1 $track_up 0.08 [expr {min($gate, $pad - 0.105)}] [expr {max($gate, $pad + 0.105)}]
    vbar metal1 $pad 0.105 [contact_y n] $track_up
    to_line $input lower $pad 0.29

    # PC access: Via1 on the bar under a Metal2 pad large enough for Via2,
    # moved 0.03 um inwards to keep the via's endcap inside the bar's end
    set access [expr {$side eq "left" ? $pad + 0.03 : $pad - 0.03}]
    via1_bar $access $pc_track_y
    set rectangle [list [expr {$access - 0.145}] [expr {$pc_track_y - 0.25}] [expr {$access + 0.145}] [expr {$pc_track_y + 0.25}]]
    rect metal2 {*}$rectangle
    lappend pc_pads $rectangle
}

proc egal::via1_bar {x y} {
    rect via1 [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}]
}

proc egal::pc_bar_top {} {
    variable pc_track_y
    variable pc_bar_width
    return [expr {$pc_track_y + $pc_bar_width / 2.0}]
}
