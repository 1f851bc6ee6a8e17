#=======================================================================
# route.tcl    violation, wirelength and via counts of the block
#=======================================================================

namespace eval egal::route {
    # opcodes of odb's dbWireDecoder
    variable opcodes {
        0 PATH 1 JUNCTION 2 SHORT 3 VWIRE 4 POINT 5 POINT_EXT 6 VIA
        7 TECH_VIA 8 RECT 9 ITERM 10 BTERM 11 RULE 12 END_DECODE
    }
}

proc egal::route::read_file {path} {
    if {![file exists $path]} {
        error "route: $path not found"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

#-----------------------------------------------------------------------
# Detailed router's violation report
#-----------------------------------------------------------------------

# Violations in a report of detailed_route -output_drc. Each starts with a
# "violation type:" line, followed by indented detail lines.
proc egal::route::violations {path} {
    set count 0
    set number 0
    foreach line [split [read_file $path] \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {[regexp {^violation type: \S} $line]} {
            incr count
        } elseif {$count > 0 && [regexp {^\s+(srcs:|bbox = |comment:)} $line]} {
            continue
        } else {
            error "route: cannot parse line $number of $path: $line"
        }
    }
    return $count
}

#-----------------------------------------------------------------------
# Wire of one net
#-----------------------------------------------------------------------

# Length in database units and via count of a wire, from its decoded
# opcodes, each a list of opcode, x and y. Every path starts on its first
# point. A branch from a junction is not handled, because its start is
# not among the points.
proc egal::route::tally {operations} {
    variable opcodes
    set length 0
    set vias   0
    set last   {}
    foreach operation $operations {
        lassign $operation code x y
        if {![dict exists $opcodes $code]} {
            error "route: unknown wire opcode '$code'"
        }
        switch -- [dict get $opcodes $code] {
            PATH {
                set last {}
            }
            POINT - POINT_EXT {
                if {![string is entier -strict $x] || ![string is entier -strict $y]} {
                    error "route: point '$x $y' is not a pair of integers"
                }
                if {[llength $last] == 2} {
                    lassign $last x0 y0
                    if {$x != $x0 && $y != $y0} {
                        error "route: segment ($x0 $y0) to ($x $y) is not horizontal or vertical"
                    }
                    incr length [expr {abs($x - $x0) + abs($y - $y0)}]
                }
                set last [list $x $y]
            }
            VIA - TECH_VIA {
                incr vias
            }
            JUNCTION - SHORT - VWIRE {
                error "route: wire opcode [dict get $opcodes $code] is not handled"
            }
            default {}
        }
    }
    return [list $length $vias]
}

#-----------------------------------------------------------------------
# Second counts
#-----------------------------------------------------------------------

# Sum of the total_wl column of report_wire_length -file, in um
proc egal::route::report_length {path} {
    set lines [split [string trim [read_file $path]] \n]
    if {[lindex $lines 0] ne "tool net total_wl #pins "
        && [string trim [lindex $lines 0]] ne "tool net total_wl #pins"} {
        error "route: $path does not start with the report_wire_length header"
    }
    set total 0.0
    set nets 0
    foreach line [lrange $lines 1 end] {
        if {![regexp {^drt: (\S+) ([0-9.]+) (\d+)\s*$} $line -> net length pins]} {
            error "route: cannot parse wire length line: $line"
        }
        set total [expr {$total + $length}]
        incr nets
    }
    return [list $total $nets]
}

# Vias in the regular NETS section of a DEF file: every word after a point
# that is not a keyword names a via.
proc egal::route::def_vias {path} {
    set text [read_file $path]
    if {![regexp {\nNETS \d+ ;(.*?)\nEND NETS} $text -> section]} {
        error "route: $path has no NETS section"
    }
    set count 0
    foreach statement [split $section ";"] {
        set after_point 0
        foreach token [regexp -all -inline {\([^)]*\)|\S+} $statement] {
            if {[string index $token 0] eq "("} {
                set after_point 1
                continue
            }
            if {$after_point && $token ni {NEW RECT + ROUTED FIXED COVER NOSHIELD VIRTUAL}
                && [regexp {^[A-Za-z]\w*$} $token]} {
                incr count
            }
            set after_point 0
        }
    }
    return $count
}

#-----------------------------------------------------------------------
# Verdict
#-----------------------------------------------------------------------

# Problems of a routed block, from a dict of its counts; empty when clean.
# The decoded and the reported lengths may differ by 5 %, because the
# router's per-net figure counts pin access that the decoded centre lines
# leave out.
proc egal::route::problems {figures} {
    foreach key {nets unrouted wirelength_um reported_um reported_nets vias def_vias violations} {
        if {![dict exists $figures $key]} {
            error "route: figure $key is missing"
        }
    }
    dict with figures {}
    set problems {}
    if {$violations > 0} {
        lappend problems "$violations violations after detailed routing"
    }
    if {$unrouted > 0} {
        lappend problems "$unrouted of $nets nets unrouted"
    }
    if {$nets == 0 || $wirelength_um <= 0} {
        lappend problems "no routed wire"
    } elseif {$reported_nets != $nets || abs($reported_um - $wirelength_um) > 0.05 * $wirelength_um} {
        lappend problems "the router reports $reported_um um on $reported_nets nets,\
                          decoded $wirelength_um um on $nets"
    }
    if {$def_vias != $vias} {
        lappend problems "the DEF holds $def_vias vias, decoded $vias"
    }
    return $problems
}

#-----------------------------------------------------------------------
# Layers
#-----------------------------------------------------------------------

# Signal nets on a layer outside range, a list of the lowest and highest
# routing layer; layers is a dict of net name to the layers its wire uses.
proc egal::route::layer_problems {layers range} {
    set order {Metal1 Metal2 Metal3 Metal4 Metal5 TopMetal1 TopMetal2}
    lassign [lmap name $range {lsearch -exact $order $name}] low high
    if {[llength $range] != 2 || $low < 0 || $high < $low} {
        error "route: '$range' is not a range of routing layers"
    }
    set problems {}
    dict for {net used} $layers {
        foreach layer $used {
            set index [lsearch -exact $order $layer]
            if {$index < 0} {
                error "route: net $net uses unknown layer '$layer'"
            }
            # pins of the cells are reached from Metal1
            if {$index > $high || ($index < $low && $layer ne "Metal1")} {
                lappend problems "signal net $net runs on $layer"
            }
        }
    }
    return $problems
}

# PC shapes outside their place, from a list of {net layer dx dy} in um:
# stripes on Metal5, straps on TopMetal1, and on Metal3 and Metal4 only
# the landings of the stacks, no longer than landing_limit.
proc egal::route::pc_problems {shapes {landing_limit 2.0}} {
    set problems {}
    if {[llength $shapes] == 0} {
        return [list "no PC shapes"]
    }
    foreach shape $shapes {
        if {[llength $shape] != 4} {
            error "route: PC shape '$shape' is not a net, a layer and two sizes"
        }
        lassign $shape net layer dx dy
        switch -- $layer {
            Metal5 - TopMetal1 {}
            Metal3 - Metal4 {
                if {max($dx, $dy) > $landing_limit} {
                    lappend problems "$net has a $dx by $dy um shape on $layer"
                }
            }
            default {
                lappend problems "$net has a shape on $layer"
            }
        }
    }
    return $problems
}
