#=======================================================================
# shapes.tcl    routed shapes and power-clock crossings of the block
#=======================================================================

# Rectangles are {layer x1 y1 x2 y2} in microns, x1 < x2, y1 < y2.

namespace eval egal::shapes {
    # a PC shape on one of these layers is a stripe whatever its length
    variable stripe_layers {Metal5}
    # a PC shape on one of these layers is a stripe when longer than
    # long, a landing when no side is longer (um)
    variable landing_layers {Metal3 Metal4}
    variable long 2.0
    # comparisons of lengths in um allow this much, far below the
    # database grid, for the rounding of microns held as doubles
    variable slack 1e-6
}
source [file join [file dirname [file normalize [info script]]] spice.tcl]

# net -> rectangles, from the shapes file that block/checks.tcl writes:
# one rectangle a line, "net layer x1 y1 x2 y2" in um
proc egal::shapes::read_shapes {path} {
    set text [egal::spice::read_text $path "shapes file"]
    set shapes [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq "" || [string index [string trimleft $line] 0] eq "#"} {
            continue
        }
        if {[catch {llength $line} count] || $count != 6} {
            error "$path line $number: expected a net, a layer and four numbers: $line"
        }
        lassign $line net layer x1 y1 x2 y2
        foreach value [list $x1 $y1 $x2 $y2] {
            if {![string is double -strict $value]} {
                error "$path line $number: '$value' is not a number"
            }
        }
        if {$x1 >= $x2 || $y1 >= $y2} {
            error "$path line $number: the corners are not lower left and upper right"
        }
        dict lappend shapes $net [list $layer $x1 $y1 $x2 $y2]
    }
    if {[dict size $shapes] == 0} {
        error "$path: no shapes"
    }
    return $shapes
}

# rectangles of the named nets, each of which must be in shapes
proc egal::shapes::of {shapes names} {
    set found {}
    foreach name $names {
        if {![dict exists $shapes $name]} {
            error "net $name has no routed shapes"
        }
        lappend found {*}[dict get $shapes $name]
    }
    return $found
}

# Magic's coupling halo (um): the sidehalo of the extraction rules, in
# the style's units, which must be microns
proc egal::shapes::sidehalo {path} {
    set text [egal::spice::read_text $path "Magic technology file"]
    set units ""
    set found {}
    set number 0
    foreach line [split $text \n] {
        incr number
        regsub {#.*$} $line "" line
        if {[regexp {^\s*units\s+(\S+)\s*$} $line -> units]} {
            continue
        }
        if {[regexp {^\s*sidehalo\s+(\S+)\s*$} $line -> value]} {
            if {![string is double -strict $value] || $value <= 0} {
                error "$path line $number: sidehalo '$value' is not a positive number"
            }
            if {$units ne "microns"} {
                error "$path line $number: sidehalo is in units '$units', not microns"
            }
            lappend found $value
        }
    }
    if {[llength $found] == 0} {
        error "$path: no sidehalo line"
    }
    if {[llength [lsort -unique -real $found]] > 1} {
        error "$path: sidehalo lines disagree: [join $found {, }]"
    }
    return [lindex $found 0]
}


#-----------------------------------------------------------------------
# Rails against the power-clock wiring
#-----------------------------------------------------------------------

proc egal::shapes::Length {box} {
    lassign $box layer x1 y1 x2 y2
    return [expr {max($x2 - $x1, $y2 - $y1)}]
}

# the stripes among shapes of the PC nets: every shape on Metal5, and a
# shape on Metal3 or Metal4 longer than 2 um
proc egal::shapes::stripes {shapes} {
    variable stripe_layers
    variable landing_layers
    variable long
    variable slack
    set found {}
    foreach box $shapes {
        set layer [lindex $box 0]
        if {$layer in $stripe_layers
            || ($layer in $landing_layers && [Length $box] > $long + $slack)} {
            lappend found $box
        }
    }
    return $found
}

# the landings among shapes of the PC nets: a shape on Metal3 or Metal4
# no longer than 2 um either way
proc egal::shapes::landings {shapes} {
    variable landing_layers
    variable long
    variable slack
    set found {}
    foreach box $shapes {
        if {[lindex $box 0] in $landing_layers && [Length $box] <= $long + $slack} {
            lappend found $box
        }
    }
    return $found
}

# Overlap of the extents of a and b along x and along y (um); negative
# for the gap between them.
proc egal::shapes::Overlaps {a b} {
    lassign $a -> ax1 ay1 ax2 ay2
    lassign $b -> bx1 by1 bx2 by2
    return [list [expr {min($ax2, $bx2) - max($ax1, $bx1)}] [expr {min($ay2, $by2) - max($ay1, $by1)}]]
}

# Crossings of a rail's segments over stripes: one for each segment and
# stripe on another layer whose plan views overlap over some area.
proc egal::shapes::crossings {segments stripes} {
    variable slack
    set count 0
    foreach segment $segments {
        foreach stripe $stripes {
            if {[lindex $segment 0] eq [lindex $stripe 0]} {
                continue
            }
            lassign [Overlaps $segment $stripe] x y
            if {$x > $slack && $y > $slack} {
                incr count
            }
        }
    }
    return $count
}

# Landings that a rail passes, and the nearest gap (um, "" with none):
# a landing is passed when a segment on its layer faces it, their
# extents overlapping over some length along one axis, with a gap
# across of at most halo; overlapping shapes have a gap of 0. Each
# landing counts once.
proc egal::shapes::passed {segments landings halo} {
    variable slack
    set count 0
    set nearest ""
    foreach landing $landings {
        set best ""
        foreach segment $segments {
            if {[lindex $segment 0] ne [lindex $landing 0]} {
                continue
            }
            lassign [Overlaps $segment $landing] x y
            if {$x > $slack} {
                set gap [expr {max(0.0, -$y)}]
            } elseif {$y > $slack} {
                set gap [expr {max(0.0, -$x)}]
            } else {
                continue
            }
            if {$gap <= $halo + $slack && ($best eq "" || $gap < $best)} {
                set best $gap
            }
        }
        if {$best ne ""} {
            incr count
            if {$nearest eq "" || $best < $nearest} {
                set nearest $best
            }
        }
    }
    return [list $count $nearest]
}
