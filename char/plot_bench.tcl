#!/usr/bin/env tclsh
#=======================================================================
# plot_bench.tcl    SVG of period energy against Hamming weight
#=======================================================================

# Run from the project's root as
#   tclsh char/plot_bench.tcl BLOCK_PERIODS PHASE KIT_PERIODS SVG RUN
# with the periods.txt files of the block bench and the kit bench, and
# RUN naming the run that made them.

source [file join [file dirname [file normalize [info script]]] block_bench.tcl]

namespace eval egal::plot {
    variable panel_width  360
    variable panel_height 260
    variable margin       50
}

#-----------------------------------------------------------------------
# Points
#-----------------------------------------------------------------------

# block bench: weight and energy of a phase
proc egal::plot::block_points {path phase} {
    set structure [egal::block::structure [file join $egal::spice::root block pe.v]]
    set column [expr {1 + $phase}]
    set points {}
    foreach line [data_lines $path 8] {
        set values [egal::block::values $structure [egal::pe::vector [lindex $line 0]]]
        lappend points [list [lindex [egal::block::weights $structure $values] $phase] \
            [lindex $line $column]]
    }
    return $points
}

# kit bench: output weight and energy
proc egal::plot::kit_points {path} {
    set points {}
    foreach line [data_lines $path 7] {
        lappend points [list [lindex $line 3] [lindex $line 1]]
    }
    return $points
}

# numeric lines of a periods file
proc egal::plot::data_lines {path count} {
    set text [egal::spice::read_text $path "periods file"]
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq "" || [string index $line 0] eq "#" || [lindex $line 0] eq "vector"} {
            continue
        }
        if {[llength $line] != $count} {
            error "$path line $number: expected $count values, got '$line'"
        }
        foreach value $line {
            if {![egal::spice::is_number $value]} {
                error "$path line $number: '$value' is not a number"
            }
        }
        lappend lines $line
    }
    if {[llength $lines] < 2} {
        error "$path: fewer than two periods"
    }
    return $lines
}

#-----------------------------------------------------------------------
# Drawing
#-----------------------------------------------------------------------

# one scatter panel
proc egal::plot::panel {left title xlabel points} {
    variable panel_width
    variable panel_height
    variable margin
    set xs [lmap point $points {lindex $point 0}]
    set ys [lmap point $points {lindex $point 1}]
    set xmin [expr {floor([tcl::mathfunc::min {*}$xs]) - 0.5}]
    set xmax [expr {ceil([tcl::mathfunc::max {*}$xs]) + 0.5}]
    set ylow [tcl::mathfunc::min {*}$ys]
    set yhigh [tcl::mathfunc::max {*}$ys]
    set pad [expr {$yhigh > $ylow ? 0.08 * ($yhigh - $ylow) : 1.0}]
    set ymin [expr {$ylow - $pad}]
    set ymax [expr {$yhigh + $pad}]
    set top $margin
    set bottom [expr {$margin + $panel_height}]
    set right [expr {$left + $panel_width}]
    set x [list apply {{left width xmin xmax value} {
        expr {$left + $width * ($value - $xmin) / ($xmax - $xmin)}
    }} $left $panel_width $xmin $xmax]
    set y [list apply {{bottom height ymin ymax value} {
        expr {$bottom - $height * ($value - $ymin) / ($ymax - $ymin)}
    }} $bottom $panel_height $ymin $ymax]

    set r [egal::block::correlation $xs $ys]
    set parts {}
    lappend parts [format {<text x="%.1f" y="%.1f" class="title">%s, r = %+.3f</text>} \
        $left [expr {$top - 12}] $title $r]
    lappend parts [format {<rect x="%.1f" y="%.1f" width="%d" height="%d" class="frame"/>} \
        $left $top $panel_width $panel_height]
    for {set tick [expr {int($xmin + 0.5)}]} {$tick <= $xmax} {incr tick} {
        lappend parts [format {<text x="%.1f" y="%.1f" class="tick" text-anchor="middle">%d</text>} \
            [{*}$x $tick] [expr {$bottom + 16}] $tick]
    }
    for {set k 0} {$k <= 4} {incr k} {
        set value [expr {$ymin + $k * ($ymax - $ymin) / 4.0}]
        lappend parts [format {<text x="%.1f" y="%.1f" class="tick" text-anchor="end">%.2f</text>} \
            [expr {$left - 6}] [expr {[{*}$y $value] + 4}] $value]
    }
    lappend parts [format {<text x="%.1f" y="%.1f" class="label" text-anchor="middle">%s</text>} \
        [expr {$left + $panel_width / 2.0}] [expr {$bottom + 36}] $xlabel]
    foreach point $points {
        lassign $point px py
        lappend parts [format {<circle cx="%.1f" cy="%.1f" r="2.2" class="dot"/>} [{*}$x $px] [{*}$y $py]]
    }
    return [join $parts \n]
}

proc egal::plot::svg {block_path phase kit_path run} {
    variable panel_width
    variable panel_height
    variable margin
    set width [expr {2 * $panel_width + 4 * $margin}]
    set height [expr {$panel_height + 2 * $margin + 30}]
    set lines [list {<?xml version="1.0" encoding="UTF-8"?>} \
        "<!-- generated by char/plot_bench.tcl from $run; do not edit -->" \
        [format {<svg xmlns="http://www.w3.org/2000/svg" width="%d" height="%d" viewBox="0 0 %d %d">} \
            $width $height $width $height] \
        {<style>.frame{fill:none;stroke:#444;stroke-width:1}.dot{fill:#1f5fa8;fill-opacity:0.55}
.title{font:13px sans-serif}.tick{font:10px sans-serif;fill:#444}.label{font:11px sans-serif}
.axis{font:11px sans-serif}</style>} \
        [format {<rect width="%d" height="%d" fill="white"/>} $width $height]]
    lappend lines [panel [expr {1.5 * $margin}] "egal block, PC$phase" \
        "true rails high on PC$phase" [block_points $block_path $phase]]
    lappend lines [panel [expr {2.5 * $margin + $panel_width}] "kit cells, VDD" \
        "outputs high" [kit_points $kit_path]]
    lappend lines [format {<text x="14" y="%.1f" class="axis" transform="rotate(-90 14 %.1f)" text-anchor="middle">energy of the period (fJ)</text>} \
        [expr {$margin + $panel_height / 2.0}] [expr {$margin + $panel_height / 2.0}]]
    lappend lines "</svg>"
    return [join $lines \n]\n
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 5} {
        puts stderr "usage: plot_bench.tcl BLOCK_PERIODS PHASE KIT_PERIODS SVG RUN"
        exit 2
    }
    lassign $argv block phase kit output run
    if {[catch {
        if {$phase ni {0 1 2 3}} {
            error "phase must be 0 to 3, got '$phase'"
        }
        set text [egal::plot::svg $block $phase $kit $run]
        set handle [open $output w]
        puts -nonewline $handle $text
        close $handle
    } message]} {
        puts stderr "plot_bench.tcl: $message"
        exit 1
    }
}
