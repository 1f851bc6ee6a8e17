#=======================================================================
# pc_wiring.tcl    power-clock stripes, vias, straps and pins
#=======================================================================

# pdngen reaches only the supply pins of core cells, so the four PC nets
# are drawn here as special wires that the signal routers keep clear of.

namespace eval egal::pc {
    variable stripe_width 0.22
    variable strap_width  1.64
    # PC line above the row's bottom edge, by row orientation
    variable line {R0 1.68 MX 2.10}
    # landing sides, just over the 0.144 um2 minimum area
    variable landing_long  0.72
    variable landing_short 0.21
    # Landings closer than this on one PC line are joined, because two
    # landings of abutting cells would otherwise break the 0.21 um space.
    variable join_gap 0.42
    # keep-out across and along a landing
    variable keepout {Metal3 {0.42 0.42} Metal4 {0.48 0.42}}
    # TopVia1EWNS Metal5 half size
    variable topvia_half 0.31
}

proc egal::pc::dbu {microns} {
    set block [ord::get_db_block]
    return [expr {round($microns * [$block getDbUnitsPerMicron])}]
}

proc egal::pc::via {name} {
    set via [[ord::get_db_tech] findVia $name]
    if {$via eq "NULL"} {
        error "pc_wiring: via $name not in the technology LEF"
    }
    return $via
}

proc egal::pc::layer {name} {
    set layer [[ord::get_db_tech] findLayer $name]
    if {$layer eq "NULL"} {
        error "pc_wiring: layer $name not in the technology LEF"
    }
    return $layer
}

#-----------------------------------------------------------------------
# Pads of one instance
#-----------------------------------------------------------------------

# A box of a master, as placed in an instance whose bounding box starts at
# x y. Only the orientations of a row and their mirror images occur.
proc egal::pc::place_box {box orient x y width height} {
    lassign $box xl yl xh yh
    switch -- $orient {
        R0      {set corners [list $xl $yl $xh $yh]}
        MX      {set corners [list $xl [expr {$height - $yh}] $xh [expr {$height - $yl}]]}
        MY      {set corners [list [expr {$width - $xh}] $yl [expr {$width - $xl}] $yh]}
        R180    {set corners [list [expr {$width - $xh}] [expr {$height - $yh}] \
                                   [expr {$width - $xl}] [expr {$height - $yl}]]}
        default {error "pc_wiring: orientation $orient is not handled"}
    }
    lassign $corners xl yl xh yh
    return [list [expr {$x + $xl}] [expr {$y + $yl}] [expr {$x + $xh}] [expr {$y + $yh}]]
}

# Metal2 shapes of the PC pin, in block coordinates. The two pads of a
# cell are not mirror images, so each is taken from the master and
# placed with the instance.
proc egal::pc::pads {inst} {
    set master [$inst getMaster]
    set mterm  [$master findMTerm PC]
    if {$mterm eq "NULL"} {
        error "pc_wiring: [$inst getName] has no PC pin"
    }
    set bbox  [$inst getBBox]
    set boxes {}
    foreach mpin [$mterm getMPins] {
        foreach box [$mpin getGeometry] {
            if {[[$box getTechLayer] getName] ne "Metal2"} {
                continue
            }
            lappend boxes [place_box [list [$box xMin] [$box yMin] [$box xMax] [$box yMax]] \
                               [$inst getOrient] [$bbox xMin] [$bbox yMin] \
                               [$master getWidth] [$master getHeight]]
        }
    }
    if {[llength $boxes] == 0} {
        error "pc_wiring: the PC pin of [$inst getName] has no Metal2 pad"
    }
    return $boxes
}

#-----------------------------------------------------------------------
# Rows
#-----------------------------------------------------------------------

# PC instances of every row, as a dict of row name to {net line instances}
proc egal::pc::rows {} {
    variable line
    set block  [ord::get_db_block]
    set result [dict create]

    foreach row [$block getRows] {
        set box    [$row getBBox]
        set orient [$row getOrient]
        if {![dict exists $line $orient]} {
            error "pc_wiring: row [$row getName] has orientation $orient"
        }
        set y [expr {[$box yMin] + [dbu [dict get $line $orient]]}]
        set net ""
        set members {}
        foreach inst [$block getInsts] {
            set iterm [$inst findITerm PC]
            if {$iterm eq "NULL"} {
                continue
            }
            set origin [$inst getLocation]
            if {[lindex $origin 1] != [$box yMin]
                || [lindex $origin 0] < [$box xMin] || [lindex $origin 0] >= [$box xMax]} {
                continue
            }
            set here [$iterm getNet]
            if {$here eq "NULL"} {
                error "pc_wiring: PC of [$inst getName] is not connected"
            }
            if {$net ne "" && $here ne $net} {
                error "pc_wiring: row [$row getName] holds [$net getName] and [$here getName]"
            }
            set net $here
            lappend members $inst
        }
        if {$net ne ""} {
            dict set result [$row getName] [list $net $y $members]
        }
    }
    return $result
}

#-----------------------------------------------------------------------
# Landings
#-----------------------------------------------------------------------

# Landings of the stacks on one PC line at y, as boxes {layer xl yl xh yh}
# in microns. Metal3 landings run along the line and Metal4 landings
# across it. Landings of one layer closer than join_gap become one box.
proc egal::pc::landings {centres y} {
    variable landing_long
    variable landing_short
    variable join_gap
    if {[llength $centres] == 0} {
        error "pc_wiring: no PC pad on the line at $y"
    }
    set boxes {}
    foreach layer {Metal3 Metal4} {
        if {$layer eq "Metal3"} {
            set half_x [expr {$landing_long / 2.0}]
            set half_y [expr {$landing_short / 2.0}]
        } else {
            set half_x [expr {$landing_short / 2.0}]
            set half_y [expr {$landing_long / 2.0}]
        }
        set merged {}
        foreach x [lsort -real $centres] {
            set xl [expr {$x - $half_x}]
            set xh [expr {$x + $half_x}]
            if {[llength $merged] > 0 && $xl - [lindex $merged end 1] < $join_gap} {
                lset merged end 1 $xh
            } else {
                lappend merged [list $xl $xh]
            }
        }
        foreach span $merged {
            lappend boxes [list $layer [lindex $span 0] [expr {$y - $half_y}] \
                               [lindex $span 1] [expr {$y + $half_y}]]
        }
    }
    return $boxes
}

# landing keep-out
proc egal::pc::keepout_box {box} {
    variable keepout
    lassign $box layer xl yl xh yh
    if {![dict exists $keepout $layer]} {
        error "pc_wiring: no keep-out for a landing on $layer"
    }
    lassign [dict get $keepout $layer] across along
    if {$layer eq "Metal3"} {
        set grow_x $along
        set grow_y $across
    } else {
        set grow_x $across
        set grow_y $along
    }
    return [list $layer [expr {$xl - $grow_x}] [expr {$yl - $grow_y}] \
                        [expr {$xh + $grow_x}] [expr {$yh + $grow_y}]]
}

#-----------------------------------------------------------------------
# Wiring
#-----------------------------------------------------------------------

# swire of a net, created FIXED on first use
proc egal::pc::swire {net} {
    set wires [$net getSWires]
    if {[llength $wires] > 0} {
        return [lindex $wires 0]
    }
    $net setSpecial
    $net setSigType CLOCK
    return [odb::dbSWire_create $net FIXED]
}

proc egal::pc::box {wire box} {
    lassign $box layer xl yl xh yh
    odb::dbSBox_create $wire [layer $layer] [dbu $xl] [dbu $yl] [dbu $xh] [dbu $yh] STRIPE
}

# Draw the PC nets. straps maps a net name to {x edge}: the centre of its
# TopMetal1 strap from the die's left edge (from the right edge when
# negative) and the die edge, bottom or top, of its block pin. Every row
# gets a Metal5 stripe on its PC line from its phase's strap across the
# core, and every PC pad a Via2-Via3-Via4 stack with its landings and
# their keep-outs. Returns the counts of stacks, landings and TopVia1.
proc egal::pc::wire {straps core_left core_right} {
    variable stripe_width
    variable strap_width
    variable topvia_half
    set block  [ord::get_db_block]
    set die    [$block getDieArea]
    set die_x  [expr {[$die xMax] / double([$block getDbUnitsPerMicron])}]
    set die_y  [expr {[$die yMax] / double([$block getDbUnitsPerMicron])}]
    set half   [expr {$stripe_width / 2.0}]
    set lines  [dict create]
    set stacks 0
    set landed 0

    dict for {row entry} [rows] {
        lassign $entry net line members
        set name [$net getName]
        if {![dict exists $straps $name]} {
            error "pc_wiring: no strap for $name"
        }
        set y [expr {$line / double([$block getDbUnitsPerMicron])}]
        set x [lindex [dict get $straps $name] 0]
        if {$x < 0} {
            set x [expr {$die_x + $x}]
        }
        set wire [swire $net]
        set xl [expr {min($x - $topvia_half, $core_left)}]
        set xh [expr {max($x + $topvia_half, $core_right)}]
        box $wire [list Metal5 $xl [expr {$y - $half}] $xh [expr {$y + $half}]]

        set centres {}
        foreach inst $members {
            foreach pad [pads $inst] {
                lassign $pad pxl pyl pxh pyh
                if {$line - [dbu 0.145] < $pyl || $line + [dbu 0.145] > $pyh} {
                    error "pc_wiring: pad of [$inst getName] misses the PC line of row $row"
                }
                set centre [expr {($pxl + $pxh) / 2}]
                foreach name_of_via {Via2_YX Via3_XY Via4_YX} {
                    odb::dbSBox_create $wire [via $name_of_via] $centre $line STRIPE
                }
                lappend centres [expr {$centre / double([$block getDbUnitsPerMicron])}]
                incr stacks
            }
        }
        foreach landing [landings $centres $y] {
            box $wire $landing
            lassign [keepout_box $landing] layer kxl kyl kxh kyh
            odb::dbObstruction_create $block [layer $layer] \
                [dbu $kxl] [dbu $kyl] [dbu $kxh] [dbu $kyh]
            incr landed
        }
        dict lappend lines $name $y
    }

    # straps and TopVia1
    set topvias 0
    set halfstrap [expr {$strap_width / 2.0}]
    dict for {name ys} $lines {
        set net  [$block findNet $name]
        set wire [swire $net]
        lassign [dict get $straps $name] x edge
        if {$x < 0} {
            set x [expr {$die_x + $x}]
        }
        if {$edge eq "bottom"} {
            set y0 0.0
            set y1 [expr {[tcl::mathfunc::max {*}$ys] + $halfstrap}]
            set pin [list 0.0 $strap_width]
        } elseif {$edge eq "top"} {
            set y0 [expr {[tcl::mathfunc::min {*}$ys] - $halfstrap}]
            set y1 $die_y
            set pin [list [expr {$die_y - $strap_width}] $die_y]
        } else {
            error "pc_wiring: edge of $name must be bottom or top, got '$edge'"
        }
        box $wire [list TopMetal1 [expr {$x - $halfstrap}] $y0 [expr {$x + $halfstrap}] $y1]
        foreach y $ys {
            odb::dbSBox_create $wire [via TopVia1EWNS] [dbu $x] [dbu $y] STRIPE
            incr topvias
        }

        # block pin on the strap at the die edge
        set bterm [$block findBTerm $name]
        if {$bterm eq "NULL"} {
            error "pc_wiring: the block has no port $name"
        }
        foreach old [$bterm getBPins] {
            odb::dbBPin_destroy $old
        }
        $bterm setSigType CLOCK
        set bpin [odb::dbBPin_create $bterm]
        odb::dbBox_create $bpin [layer TopMetal1] [dbu [expr {$x - $halfstrap}]] [dbu [lindex $pin 0]] \
            [dbu [expr {$x + $halfstrap}]] [dbu [lindex $pin 1]]
        $bpin setPlacementStatus FIRM
    }
    return [list $stacks $landed $topvias]
}
