#=======================================================================
# def.tcl    routed shapes and power-clock crossings from a DEF
#=======================================================================

# Rectangles are {layer x1 y1 x2 y2} in microns, x1 < x2, y1 < y2.

namespace eval egal::def {
    # a PC shape on one of these layers is a stripe whatever its length
    variable stripe_layers {Metal5}
    # a PC shape on one of these layers is a stripe when longer than
    # long, a landing when no side is longer (um)
    variable landing_layers {Metal3 Metal4}
    variable long 2.0
    # comparisons of lengths in um allow this much, far below the DEF's
    # grid, for the rounding of microns held as doubles
    variable slack 1e-6
    # keywords of a NETS or SPECIALNETS statement outside its wiring,
    # each followed by values up to the next + or ;
    variable skipped {USE SOURCE WEIGHT PROPERTY XTALK ORIGINAL PATTERN ESTCAP
        FIXEDBUMP FREQUENCY VOLTAGE SHIELDNET}
    variable orientations {N S E W FN FS FE FW}
    # parser state: tokens, their line numbers, position, file
    variable Tokens {}
    variable Lines {}
    variable At 0
    variable File ""
}

#-----------------------------------------------------------------------
# Technology
#-----------------------------------------------------------------------

proc egal::def::Read {path what} {
    if {![file isfile $path]} {
        error "$path: no such $what"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# layer -> default width (um) of every routing layer of a LEF file
proc egal::def::layer_widths {path} {
    set text [Read $path "technology LEF"]
    set widths [dict create]
    set layer ""
    set number 0
    foreach line [split $text \n] {
        incr number
        regsub {#.*$} $line "" line
        if {$layer eq ""} {
            # a layer block opens with LAYER and its name, without ";"
            if {[regexp {^\s*LAYER\s+(\S+)\s*$} $line -> layer]} {
                set routing 0
                set width ""
            }
            continue
        }
        if {[regexp {^\s*END\s+(\S+)\s*$} $line -> name] && $name eq $layer} {
            if {$routing} {
                if {$width eq ""} {
                    error "$path line $number: routing layer $layer has no WIDTH"
                }
                dict set widths $layer $width
            }
            set layer ""
        } elseif {[regexp {^\s*TYPE\s+ROUTING\s*;} $line]} {
            set routing 1
        } elseif {[regexp {^\s*WIDTH\s+(\S+)\s*;\s*$} $line -> value]} {
            # the rows of a spacing table also start with WIDTH, but hold
            # several numbers
            if {![string is double -strict $value] || $value <= 0} {
                error "$path line $number: WIDTH '$value' is not a positive number"
            }
            set width $value
        }
    }
    if {$layer ne ""} {
        error "$path: layer $layer has no END"
    }
    if {[dict size $widths] == 0} {
        error "$path: no routing layer with a WIDTH"
    }
    return $widths
}

# Magic's coupling halo (um): the sidehalo of the extraction rules, in
# the style's units, which must be microns
proc egal::def::sidehalo {path} {
    set text [Read $path "Magic technology file"]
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
# DEF reader
#-----------------------------------------------------------------------

# The routed shapes of a DEF file: a dict of units (database units a
# micron), special (net -> rectangles of its special wiring) and nets
# (net -> rectangles of its regular wiring, empty for a net without
# wire). widths is layer -> default width (um), as layer_widths gives.
#
# Special wiring: paths of the given width, which OpenROAD writes from
# the rectangles it holds and reads back without extension past the end
# points, so none is added unless a point gives its own; + RECT shapes.
# Regular wiring: paths of the layer's default width, extended by half
# the width past each end point of each segment, as the DEF standard
# has it, unless the point gives its own extension; RECT patches round
# the point before them.
# Via instances are skipped in both sections: their landing and cut
# shapes are not among the rectangles.
proc egal::def::read_def {path widths} {
    set text [Read $path DEF]
    set lines [split [string trimright $text \n] \n]
    set units ""
    set sections [dict create]
    set number 0
    foreach line $lines {
        incr number
        if {[regexp {^\s*UNITS\s+DISTANCE\s+MICRONS\s+(\S+)\s*;} $line -> value]} {
            if {![string is entier -strict $value] || $value <= 0} {
                error "$path line $number: units '$value' is not a positive integer"
            }
            set units $value
        }
        foreach section {SPECIALNETS NETS} {
            if {[regexp "^\\s*$section\\s+(\\S+)\\s*;\\s*\$" $line -> count]} {
                if {[dict exists $sections $section]} {
                    error "$path line $number: a second $section section"
                }
                if {![string is entier -strict $count]} {
                    error "$path line $number: $section count '$count' is not a number"
                }
                dict set sections $section [list [expr {$number + 1}] "" $count]
            } elseif {[regexp "^\\s*END\\s+$section\\s*\$" $line]} {
                if {![dict exists $sections $section] || [lindex [dict get $sections $section] 1] ne ""} {
                    error "$path line $number: END $section without its start"
                }
                dict set sections $section [lreplace [dict get $sections $section] 1 1 [expr {$number - 1}]]
            }
        }
    }
    if {$units eq ""} {
        error "$path: no UNITS DISTANCE MICRONS line"
    }
    foreach section {SPECIALNETS NETS} {
        if {![dict exists $sections $section]} {
            error "$path line $number: the file ends without a $section section"
        }
        lassign [dict get $sections $section] first last
        if {$last eq ""} {
            error "$path line $number: the file ends inside the $section section"
        }
    }

    set result [dict create units $units]
    foreach section {SPECIALNETS NETS} key {special nets} {
        lassign [dict get $sections $section] first last count
        set shapes [Section $path $lines $first $last $units $widths [expr {$section eq "SPECIALNETS"}]]
        if {[dict size $shapes] != $count} {
            error "$path line [expr {$first - 1}]: $section says $count nets, the section holds [dict size $shapes]"
        }
        dict set result $key $shapes
    }
    return $result
}

# rectangles of the named special nets, each of which must be there
proc egal::def::special_shapes {design names} {
    set found {}
    foreach name $names {
        if {![dict exists $design special $name]} {
            error "special net $name is not in the DEF"
        }
        lappend found {*}[dict get $design special $name]
    }
    return $found
}

# rectangles of one regular net, which must be in the DEF with wire
proc egal::def::net_shapes {design name} {
    if {![dict exists $design nets $name]} {
        error "net $name is not in the DEF's NETS section"
    }
    set shapes [dict get $design nets $name]
    if {[llength $shapes] == 0} {
        error "net $name has no routed wire in the DEF"
    }
    return $shapes
}

# net -> rectangles of the statements of one section, lines first to
# last (numbered from 1)
proc egal::def::Section {path lines first last units widths special} {
    variable Tokens
    variable Lines
    variable At
    variable File
    set Tokens {}
    set Lines {}
    set At 0
    set File $path
    for {set number $first} {$number <= $last} {incr number} {
        set line [lindex $lines [expr {$number - 1}]]
        regsub {#.*$} $line "" line
        foreach token [regexp -all -inline {\S+} $line] {
            lappend Tokens $token
            lappend Lines $number
        }
    }
    set shapes [dict create]
    while {$At < [llength $Tokens]} {
        Expect -
        set name [Next]
        if {$name in {; + ( )}} {
            Fail "'$name' where a net name belongs"
        }
        if {[dict exists $shapes $name]} {
            Fail "net $name is given twice"
        }
        if {$special} {
            set rectangles [Special $units]
        } else {
            set rectangles [Regular $units $widths]
        }
        dict set shapes $name [lmap box $rectangles {Microns $box $units}]
    }
    return $shapes
}

proc egal::def::Fail {message} {
    variable Lines
    variable At
    variable File
    set index [expr {min($At, [llength $Lines]) - 1}]
    set line [expr {$index < 0 ? "?" : [lindex $Lines $index]}]
    error "$File line $line: $message"
}

proc egal::def::Peek {{ahead 0}} {
    variable Tokens
    variable At
    return [lindex $Tokens [expr {$At + $ahead}]]
}

proc egal::def::Next {} {
    variable Tokens
    variable At
    if {$At >= [llength $Tokens]} {
        incr At
        Fail "the section ends inside a statement"
    }
    set token [lindex $Tokens $At]
    incr At
    return $token
}

proc egal::def::Expect {expected} {
    set token [Next]
    if {$token ne $expected} {
        Fail "expected '$expected', found '$token'"
    }
}

proc egal::def::Integer {what} {
    set token [Next]
    if {![string is entier -strict $token]} {
        Fail "$what '$token' is not an integer"
    }
    return $token
}

# the tokens of a parenthesised group or of a keyword's values, up to
# the next + or ; of the statement
proc egal::def::SkipGroup {} {
    while {[set token [Next]] ne ")"} {
        if {$token in {; (}} {
            Fail "unclosed '('"
        }
    }
}

proc egal::def::SkipValues {} {
    while {[Peek] ni {+ ;}} {
        if {[Next] eq "("} {
            SkipGroup
        }
    }
}

# A point: {x y ext}, with * taken from the point before and ext ""
# when the point gives none.
proc egal::def::Point {previous} {
    Expect (
    set point {}
    foreach axis {x y} index {0 1} {
        set token [Next]
        if {$token eq "*"} {
            if {[llength $previous] == 0} {
                Fail "'*' in the first point of a path"
            }
            lappend point [lindex $previous $index]
        } elseif {[string is entier -strict $token]} {
            lappend point $token
        } else {
            Fail "$axis '$token' of a point is not an integer"
        }
    }
    set token [Next]
    if {$token eq ")"} {
        lappend point ""
    } elseif {[string is entier -strict $token] && $token >= 0} {
        lappend point $token
        Expect )
    } else {
        Fail "extension '$token' of a point is not a non-negative integer"
    }
    return $point
}

# The rectangle of a path from point a to point b on layer, of width
# (database units), each end extended by the point's own extension or,
# when it gives none, by default. A segment of no length has no
# direction and gives no rectangle.
proc egal::def::Segment {layer a b width default} {
    lassign $a x1 y1 e1
    lassign $b x2 y2 e2
    set half [expr {$width / 2.0}]
    if {$e1 eq ""} {
        set e1 $default
    }
    if {$e2 eq ""} {
        set e2 $default
    }
    if {$x1 == $x2 && $y1 == $y2} {
        return {}
    }
    if {$y1 == $y2} {
        if {$x1 > $x2} {
            lassign [list $x2 $x1 $e2 $e1] x1 x2 e1 e2
        }
        return [list [list $layer [expr {$x1 - $e1}] [expr {$y1 - $half}] \
            [expr {$x2 + $e2}] [expr {$y1 + $half}]]]
    }
    if {$x1 == $x2} {
        if {$y1 > $y2} {
            lassign [list $y2 $y1 $e2 $e1] y1 y2 e1 e2
        }
        return [list [list $layer [expr {$x1 - $half}] [expr {$y1 - $e1}] \
            [expr {$x1 + $half}] [expr {$y2 + $e2}]]]
    }
    Fail "path segment ($x1 $y1) to ($x2 $y2) is neither horizontal nor vertical"
}

proc egal::def::Microns {box units} {
    lassign $box layer x1 y1 x2 y2
    return [list $layer [expr {min($x1, $x2) / double($units)}] [expr {min($y1, $y2) / double($units)}] \
        [expr {max($x1, $x2) / double($units)}] [expr {max($y1, $y2) / double($units)}]]
}

# A name of a layer or via. A path that goes on past a via goes on on a
# layer that the via's definition gives, which is not read, so such a
# path fails.
proc egal::def::IsName {token} {
    return [regexp {^[A-Za-z_][^\s();+*]*$} $token]
}

#-----------------------------------------------------------------------
# Regular nets
#-----------------------------------------------------------------------

# rectangles (database units) of one NETS statement, after its name
proc egal::def::Regular {units widths} {
    variable skipped
    set rectangles {}
    while {1} {
        set token [Next]
        if {$token eq ";"} {
            return $rectangles
        }
        if {$token eq "("} {
            SkipGroup
            continue
        }
        if {$token ne "+"} {
            Fail "unexpected '$token' in a net statement"
        }
        set keyword [Next]
        if {$keyword in {ROUTED FIXED COVER NOSHIELD}} {
            lappend rectangles {*}[RegularWiring $units $widths]
        } elseif {$keyword in $skipped} {
            SkipValues
        } elseif {$keyword in {NONDEFAULTRULE SUBNET}} {
            Fail "+ $keyword is not handled: its wires are not of the layers' default widths"
        } else {
            Fail "unknown keyword '+ $keyword' in a net statement"
        }
    }
}

# paths of one regular wiring, up to the + or ; after it
proc egal::def::RegularWiring {units widths} {
    variable orientations
    set rectangles {}
    while {1} {
        set layer [Next]
        if {![IsName $layer]} {
            Fail "'$layer' where a layer name belongs"
        }
        set previous {}
        set via 0
        while {1} {
            set token [Peek]
            if {$token in {+ ;}} {
                return $rectangles
            }
            if {$token eq "("} {
                if {$via} {
                    Fail "a path going on past a via is not handled"
                }
                set point [Point $previous]
                if {[llength $previous] > 0} {
                    if {![dict exists $widths $layer]} {
                        Fail "layer $layer has no width in the technology LEF"
                    }
                    set width [expr {round([dict get $widths $layer] * $units)}]
                    lappend rectangles {*}[Segment $layer $previous $point $width [expr {$width / 2.0}]]
                }
                set previous $point
                continue
            }
            Next
            switch -- $token {
                NEW {
                    break
                }
                TAPER {}
                TAPERRULE - STYLE {
                    Fail "$token is not handled: its wires are not of the layer's default width"
                }
                MASK {
                    Integer "mask"
                }
                VIRTUAL {
                    set previous [Point $previous]
                    lset previous 2 ""
                }
                RECT {
                    if {[Peek] eq "MASK"} {
                        Next
                        Integer "mask"
                    }
                    if {[llength $previous] == 0} {
                        Fail "RECT without a point before it"
                    }
                    Expect (
                    set deltas {}
                    foreach what {dx1 dy1 dx2 dy2} {
                        lappend deltas [Integer $what]
                    }
                    Expect )
                    lassign $previous x y
                    lassign $deltas dx1 dy1 dx2 dy2
                    lappend rectangles [list $layer [expr {$x + $dx1}] [expr {$y + $dy1}] \
                        [expr {$x + $dx2}] [expr {$y + $dy2}]]
                }
                default {
                    if {![IsName $token]} {
                        Fail "unexpected '$token' in a path"
                    }
                    if {[llength $previous] == 0} {
                        Fail "via $token without a point before it"
                    }
                    set via 1
                    if {[Peek] in $orientations} {
                        Next
                    }
                }
            }
        }
    }
}

#-----------------------------------------------------------------------
# Special nets
#-----------------------------------------------------------------------

# rectangles (database units) of one SPECIALNETS statement, after its
# name
proc egal::def::Special {units} {
    variable skipped
    set rectangles {}
    while {1} {
        set token [Next]
        if {$token eq ";"} {
            return $rectangles
        }
        if {$token eq "("} {
            SkipGroup
            continue
        }
        if {$token ne "+"} {
            Fail "unexpected '$token' in a special net statement"
        }
        set keyword [Next]
        switch -- $keyword {
            ROUTED - FIXED - COVER - SHIELD {
                if {$keyword eq "SHIELD"} {
                    Next
                }
                if {[Peek] ne "+"} {
                    lappend rectangles {*}[SpecialWiring]
                }
            }
            SHAPE {
                Next
            }
            MASK {
                Integer "mask"
            }
            RECT {
                set layer [Next]
                if {[Peek] eq "+"} {
                    Next
                    Expect MASK
                    Integer "mask"
                }
                set a [Point {}]
                set b [Point $a]
                lappend rectangles [list $layer [lindex $a 0] [lindex $a 1] [lindex $b 0] [lindex $b 1]]
            }
            VIA {
                # a via instance, skipped
                SkipValues
            }
            POLYGON {
                Fail "+ POLYGON is not handled"
            }
            default {
                if {$keyword ni $skipped} {
                    Fail "unknown keyword '+ $keyword' in a special net statement"
                }
                SkipValues
            }
        }
    }
}

# paths of one special wiring, up to the + (of no path) or ; after it
proc egal::def::SpecialWiring {} {
    set rectangles {}
    while {1} {
        set layer [Next]
        if {![IsName $layer]} {
            Fail "'$layer' where a layer name belongs"
        }
        set width [Integer "width"]
        set previous {}
        set via 0
        while {1} {
            set token [Peek]
            if {$token eq ";"} {
                return $rectangles
            }
            if {$token eq "+"} {
                if {[Peek 1] eq "SHAPE"} {
                    Next
                    Next
                    Next
                    continue
                }
                if {[Peek 1] eq "MASK"} {
                    Next
                    Next
                    Integer "mask"
                    continue
                }
                if {[Peek 1] eq "STYLE"} {
                    Next
                    Fail "+ STYLE is not handled"
                }
                return $rectangles
            }
            if {$token eq "("} {
                if {$via} {
                    Fail "a path going on past a via is not handled"
                }
                set point [Point $previous]
                if {[llength $previous] > 0} {
                    if {$width == 0} {
                        Fail "a path of width 0 with a segment"
                    }
                    lappend rectangles {*}[Segment $layer $previous $point $width 0]
                }
                set previous $point
                continue
            }
            Next
            switch -- $token {
                NEW {
                    break
                }
                MASK {
                    Integer "mask"
                }
                default {
                    if {![IsName $token]} {
                        Fail "unexpected '$token' in a special path"
                    }
                    if {[llength $previous] == 0} {
                        Fail "via $token without a point before it"
                    }
                    # a via instance, skipped, possibly repeated
                    set via 1
                    if {[Peek] eq "DO"} {
                        Next
                        Integer "via columns"
                        Expect BY
                        Integer "via rows"
                        Expect STEP
                        Integer "via step"
                        Integer "via step"
                    }
                }
            }
        }
    }
}

#-----------------------------------------------------------------------
# Rails against the power-clock wiring
#-----------------------------------------------------------------------

proc egal::def::Length {box} {
    lassign $box layer x1 y1 x2 y2
    return [expr {max($x2 - $x1, $y2 - $y1)}]
}

# the stripes among shapes of the PC nets: every shape on Metal5, and a
# shape on Metal3 or Metal4 longer than 2 um
proc egal::def::stripes {shapes} {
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
proc egal::def::landings {shapes} {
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
proc egal::def::Overlaps {a b} {
    lassign $a -> ax1 ay1 ax2 ay2
    lassign $b -> bx1 by1 bx2 by2
    return [list [expr {min($ax2, $bx2) - max($ax1, $bx1)}] [expr {min($ay2, $by2) - max($ay1, $by1)}]]
}

# Crossings of a rail's segments over stripes: one for each segment and
# stripe on another layer whose plan views overlap over some area.
proc egal::def::crossings {segments stripes} {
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
proc egal::def::passed {segments landings halo} {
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
