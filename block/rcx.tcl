#=======================================================================
# rcx.tcl    OpenRCX extraction of the routed processing element
#=======================================================================

# Run from the project's root as
#   openroad -exit -no_init block/rcx.tcl
# with PDK_ROOT and FLOW_HOME set. Reads build/block/pe.odb and writes
# build/block/pe.spef; the database on disk is left as it is.

set root   [file dirname [file dirname [file normalize [info script]]]]
set odb    [file join $root build block pe.odb]
set spef   [file join $root build block pe.spef]
set phases {PC0 PC1 PC2 PC3}

source [file join $root char crosscheck.tcl]

proc fail {message} {
    puts stderr "rcx.tcl: $message"
    exit 1
}

#-----------------------------------------------------------------------
# Power-clock special wires
#-----------------------------------------------------------------------

# OpenRCX extracts only the routed wire of a net and passes over special
# wiring: on pe.odb as flow.tcl leaves it, the SPEF holds 104 nets and
# no PC net, and no rail couples to a PC stripe. Each PC net is
# therefore redrawn shape for shape as an ordinary routed wire through
# the wire encoder, and its special wire is destroyed so that no shape
# is seen twice. The redraw lives only in memory.

namespace eval egal::rcx {}

# {layer width axis line from to} of a metal box: axis x for a
# horizontal box, the line its centre, from and to its ends
proc egal::rcx::segment {box} {
    set dx [expr {[$box xMax] - [$box xMin]}]
    set dy [expr {[$box yMax] - [$box yMin]}]
    set layer [[$box getTechLayer] getName]
    if {$dx > $dy} {
        return [list $layer $dy x [expr {([$box yMin] + [$box yMax]) / 2}] [$box xMin] [$box xMax]]
    }
    return [list $layer $dx y [expr {([$box xMin] + [$box xMax]) / 2}] [$box yMin] [$box yMax]]
}

# Special boxes of a net: {segments vias}, each via {name x y}
proc egal::rcx::special_boxes {net} {
    set segments {}
    set vias {}
    foreach swire [$net getSWires] {
        foreach box [$swire getWires] {
            if {[$box isVia]} {
                set via [$box getTechVia]
                if {$via eq "NULL"} {
                    error "[$net getName]: a block via, only tech vias are redrawn"
                }
                lappend vias [list [$via getName] {*}[$box getViaXY]]
            } else {
                lappend segments [segment $box]
            }
        }
    }
    return [list $segments $vias]
}

# non-default rule of one width on one layer, made once
proc egal::rcx::rule {layer width} {
    variable rules
    set key [$layer getName]/$width
    if {![info exists rules($key)]} {
        set block [ord::get_db_block]
        set name pc_redraw_[$layer getName]_$width
        set ndr [odb::dbTechNonDefaultRule_create $block $name]
        if {$ndr eq "NULL"} {
            error "non-default rule $name could not be made"
        }
        set rules($key) [odb::dbTechLayerRule_create $ndr $layer]
        $rules($key) setWidth $width
    }
    return $rules($key)
}

proc egal::rcx::path {encoder layer width} {
    if {$width == [$layer getWidth]} {
        $encoder newPath $layer ROUTED
    } else {
        $encoder newPath $layer ROUTED [rule $layer $width]
    }
}

proc egal::rcx::branch {encoder junction layer width} {
    if {$width == [$layer getWidth]} {
        $encoder newPath $junction
    } else {
        $encoder newPath $junction [rule $layer $width]
    }
}

# the PC pin of the instance that holds a point, or NULL
proc egal::rcx::pin_at {net x y} {
    foreach iterm [$net getITerms] {
        set box [$iterm getBBox]
        if {$x >= [$box xMin] && $x <= [$box xMax] && $y >= [$box yMin] && $y <= [$box yMax]} {
            return $iterm
        }
    }
    return NULL
}

# The strap of a net runs along y through every TopVia1 on it, and each
# stripe hangs off the strap by its TopVia1. Every stack on a stripe
# drops through Via4 onto its Metal4 landing, through Via3 onto its
# Metal3 landing and through Via2 onto its pad, which is tied to its
# instance pin. A landing is drawn out from each via in it to both ends,
# so one joined from two stacks is covered twice.
proc egal::rcx::redraw {net} {
    set tech  [ord::get_db_tech]
    set block [ord::get_db_block]
    set name  [$net getName]
    set long  [expr {2 * [$block getDbUnitsPerMicron]}]
    lassign [special_boxes $net] segments vias

    set straps {}
    set stripes {}
    set landings {}
    foreach segment $segments {
        lassign $segment - - axis - from to
        if {$to - $from <= $long} {
            lappend landings $segment
        } elseif {$axis eq "y"} {
            lappend straps $segment
        } else {
            lappend stripes $segment
        }
    }
    if {[llength $straps] != 1} {
        error "$name: [llength $straps] long vertical boxes, expected one strap"
    }
    lassign [lindex $straps 0] strap_layer strap_width - strap_x strap_from strap_to
    set strap_layer [$tech findLayer $strap_layer]

    # vias by the stripe they sit on, the stacks by their place
    set crossings {}
    set stacks [dict create]
    foreach via $vias {
        lassign $via via_name x y
        set tech_via [$tech findVia $via_name]
        if {$tech_via eq "NULL"} {
            error "$name: via $via_name not in the technology"
        }
        if {[lsearch -exact -index 3 $stripes $y] < 0} {
            error "$name: $via_name at $x $y is on no stripe"
        }
        if {[$tech_via getTopLayer] eq $strap_layer} {
            if {$x != $strap_x} {
                error "$name: $via_name at $x $y is off the strap"
            }
            lappend crossings $y
            set strap_via $tech_via
        } else {
            dict set stacks [list $x $y] [[$tech_via getTopLayer] getName] $tech_via
        }
    }
    if {[llength [lsort -unique $crossings]] != [llength $stripes]} {
        error "$name: [llength $stripes] stripes but [llength $crossings] strap vias"
    }
    dict for {place levels} $stacks {
        if {[lsort [dict keys $levels]] ne {Metal3 Metal4 Metal5}} {
            error "$name: the stack at $place has vias to [lsort [dict keys $levels]]"
        }
    }

    # special wire away, one routed wire in its place
    foreach swire [$net getSWires] {
        odb::dbSWire_destroy $swire
    }
    $net clearSpecial
    if {[$net getWire] ne "NULL"} {
        error "$name already has a routed wire"
    }
    set wire    [odb::dbWire_create $net]
    set encoder [odb::dbWireEncoder]
    $encoder begin $wire

    # strap, ends pulled in by half a width for the default extension
    set half [expr {$strap_width / 2}]
    set points [lsort -integer -unique [list [expr {$strap_from + $half}] {*}$crossings \
        [expr {$strap_to - $half}]]]
    if {[lindex $points 0] != $strap_from + $half || [lindex $points end] != $strap_to - $half} {
        error "$name: a strap via lies beyond the strap's ends"
    }
    path $encoder $strap_layer $strap_width
    set junctions [dict create]
    foreach y $points {
        dict set junctions $y [$encoder addPoint $strap_x $y]
    }
    set bterm [$block findBTerm $name]
    if {$bterm ne "NULL"} {
        $encoder addBTerm $bterm
    }

    # stripes, left and right of the strap via
    set pads 0
    foreach stripe $stripes {
        lassign $stripe layer_name width - y from to
        set layer [$tech findLayer $layer_name]
        set half  [expr {$width / 2}]
        set drops {}
        dict for {place levels} $stacks {
            if {[lindex $place 1] == $y} {
                lappend drops [lindex $place 0]
            }
        }
        $encoder newPath [dict get $junctions $y]
        set crossing [$encoder addTechVia $strap_via]
        set left  [lsort -integer -decreasing [lmap x $drops {expr {$x < $strap_x ? $x : [continue]}}]]
        set right [lsort -integer -increasing [lmap x $drops {expr {$x >= $strap_x ? $x : [continue]}}]]
        set taps {}
        foreach side [list $left $right] end [list [expr {$from + $half}] [expr {$to - $half}]] {
            branch $encoder $crossing $layer $width
            foreach x $side {
                lappend taps [$encoder addPoint $x $y] $x
            }
            if {[lindex $side end] ne $end} {
                $encoder addPoint $end $y
            }
        }
        foreach {junction x} $taps {
            set levels [dict get $stacks [list $x $y]]
            $encoder newPath $junction
            set down [$encoder addTechVia [dict get $levels Metal5]]
            landing $encoder $down Metal4 $x $y $landings
            $encoder newPath $down
            set down [$encoder addTechVia [dict get $levels Metal4]]
            landing $encoder $down Metal3 $x $y $landings
            $encoder newPath $down
            $encoder addTechVia [dict get $levels Metal3]
            set iterm [pin_at $net $x $y]
            if {$iterm eq "NULL"} {
                error "$name: the stack at $x $y lands on no PC pad"
            }
            $encoder addITerm $iterm
            incr pads
        }
    }
    $encoder end
    return [list [llength $stripes] $pads]
}

# The landing on layer under a via at x y, drawn from the via's junction
# out to both of its ends.
proc egal::rcx::landing {encoder junction layer_name x y landings} {
    set layer [[ord::get_db_tech] findLayer $layer_name]
    foreach box $landings {
        lassign $box name width axis line from to
        set along [expr {$axis eq "x" ? $x : $y}]
        set across [expr {$axis eq "x" ? $y : $x}]
        if {$name ne $layer_name || $line != $across || $along < $from || $along > $to} {
            continue
        }
        set half [expr {$width / 2}]
        foreach end [list [expr {$from + $half}] [expr {$to - $half}]] {
            branch $encoder $junction $layer $width
            if {$axis eq "x"} {
                $encoder addPoint $end $y
            } else {
                $encoder addPoint $x $end
            }
        }
        return
    }
    error "no $layer_name landing under the stack at $x $y"
}

# {segments vias} of a routed wire, in the form of special_boxes
proc egal::rcx::drawn {wire} {
    set segments {}
    set vias {}
    set iterator [odb::dbWirePathItr]
    set path     [odb::dbWirePath]
    set piece    [odb::dbWirePathShape]
    $iterator begin $wire
    while {[$iterator getNextPath $path]} {
        while {[$iterator getNextShape $piece]} {
            set shape [odb::dbWirePathShape_shape_get $piece]
            if {[$shape isVia]} {
                lappend vias [list [[$shape getTechVia] getName] \
                    [expr {([$shape xMin] + [$shape xMax]) / 2}] [expr {([$shape yMin] + [$shape yMax]) / 2}]]
            } else {
                lappend segments [segment $shape]
            }
        }
    }
    return [list $segments $vias]
}

# Every special box must be covered end to end by the redrawn segments
# of its layer, width and centre line, with nothing drawn beyond, and
# the vias must be the same.
proc egal::rcx::compare {name before after} {
    lassign $before boxes vias
    lassign $after segments drawn_vias
    if {[lsort $vias] ne [lsort $drawn_vias]} {
        error "$name: redrawn vias differ from the special ones"
    }
    set used {}
    foreach box $boxes {
        lassign $box layer width axis line from to
        set pieces {}
        foreach segment $segments {
            lassign $segment s_layer s_width s_axis s_line s_from s_to
            if {$s_layer eq $layer && $s_width == $width && $s_axis eq $axis && $s_line == $line
                && $s_from >= $from && $s_to <= $to} {
                lappend pieces [list $s_from $s_to]
                lappend used $segment
            }
        }
        set reach $from
        foreach piece [lsort -integer -index 0 $pieces] {
            lassign $piece s_from s_to
            if {$s_from > $reach} {
                error "$name: $layer box along $axis at $line has a gap at $reach"
            }
            set reach [expr {max($reach, $s_to)}]
        }
        if {$reach != $to} {
            error "$name: $layer box along $axis at $line is covered to $reach of $to"
        }
    }
    foreach segment $segments {
        if {$segment ni $used} {
            error "$name: redrawn segment $segment lies outside every special box"
        }
    }
}

#-----------------------------------------------------------------------
# Database
#-----------------------------------------------------------------------

foreach variable {PDK_ROOT FLOW_HOME} {
    if {![info exists ::env($variable)]} {
        fail "$variable is not set"
    }
}
set rules [file join $::env(FLOW_HOME) platforms ihp-sg13g2 IHP_rcx_patterns.rules]
foreach path [list $odb $rules] {
    if {![file isfile $path]} {
        fail "$path: no such file"
    }
}
read_db $odb
set block [ord::get_db_block]

foreach name $phases {
    set net [$block findNet $name]
    if {$net eq "NULL"} {
        fail "the block has no net $name"
    }
    set before [egal::rcx::special_boxes $net]
    if {[catch {
        lassign [egal::rcx::redraw $net] stripes pads
        egal::rcx::compare $name $before [egal::rcx::drawn [$net getWire]]
    } message]} {
        fail $message
    }
    puts "rcx: $name redrawn as a routed wire, $stripes stripes, $pads pad vias,\
        [llength [lindex $before 0]] boxes and [llength [lindex $before 1]] vias matched"
}

#-----------------------------------------------------------------------
# Extraction
#-----------------------------------------------------------------------

# nets that OpenRCX must extract: every one with a routed wire
set routed {}
foreach net [$block getNets] {
    if {![$net isSpecial] && [$net getWire] ne "NULL"} {
        lappend routed [$net getName]
    }
}

define_process_corner -ext_model_index 0 typical
tee -variable log [list extract_parasitics -ext_model_file $rules -coupling_threshold 0.1]
if {![regexp {RCX-0045\]\s+Extract\s+(\d+)\s+nets} $log -> extracted]} {
    fail "no net count in the extraction log"
}
if {$extracted != [llength $routed]} {
    fail "OpenRCX extracted $extracted nets of [llength $routed] routed ones"
}
if {[regexp {\[(WARNING|ERROR) RCX-\d+\][^\n]*} $log line]} {
    fail "extraction: $line"
}

file delete -force $spef.partial
write_spef $spef.partial

#-----------------------------------------------------------------------
# Power-clocks in the SPEF
#-----------------------------------------------------------------------

# each PC net needs its own D_NET with capacitance and couplings
if {[catch {egal::crosscheck::read_spef $spef.partial} nets]} {
    file delete $spef.partial
    fail $nets
}
if {[dict size $nets] != [llength $routed]} {
    file delete $spef.partial
    fail "the SPEF holds [dict size $nets] nets of [llength $routed] routed ones"
}
foreach name $phases {
    set total [expr {[dict exists $nets $name] ? [dict get $nets $name total] : 0.0}]
    set couplings [expr {[dict exists $nets $name] ? [dict get $nets $name couplings] : 0}]
    if {$total <= 0 || $couplings == 0} {
        file delete $spef.partial
        fail "$name was not extracted: [expr {$total * 1e15}] fF, $couplings couplings"
    }
    puts [format "rcx: %s extracted, %.3f fF, %d couplings" $name [expr {$total * 1e15}] $couplings]
}
set handle [open $spef.partial]
set text [read $handle]
close $handle
set handle [open $spef.partial w]
puts -nonewline $handle "// generated by block/rcx.tcl with OpenRCX from $odb\n$text"
close $handle
file rename -force $spef.partial $spef
puts "rcx: $spef, [dict size $nets] nets"
