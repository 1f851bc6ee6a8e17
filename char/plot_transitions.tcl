#!/usr/bin/env tclsh
#=======================================================================
# plot_transitions.tcl    SVG of energy per input transition, egal and kit
#=======================================================================

source [file join [file dirname [file normalize [info script]]] spice.tcl]

namespace eval egal::transitions {
    variable header       {cycle from to energy_fJ}
    variable point        "tt, 1.2 V, 27 C, 10 MHz"
    variable columns      2
    variable panel_width  520
    variable pitch        14
    variable panel_height 220
    variable left_margin  80
    variable top_margin   100
    variable column_gap   90
    variable row_gap      130
}

#-----------------------------------------------------------------------
# Energies files
#-----------------------------------------------------------------------

# Transitions of one file as {from to} -> {energy line}. Columns after
# energy_fJ are only counted.
proc egal::transitions::read_energies {path} {
    variable header
    set text [egal::spice::read_text $path "energies file"]
    set rows [dict create]
    set count 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set values [regexp -all -inline {\S+} $line]
        if {![llength $values]} {
            continue
        }

        # header
        if {!$count} {
            if {[lrange $values 0 3] ne $header} {
                error "$path line $number: the header must begin with '$header', got '[join $values]'"
            }
            set count [llength $values]
            continue
        }

        # data line
        if {[llength $values] != $count} {
            error "$path line $number: [llength $values] columns, the header has $count"
        }
        lassign $values cycle from to energy
        foreach name {cycle energy_fJ} value [list $cycle $energy] {
            if {![egal::spice::is_number $value]} {
                error "$path line $number: $name '$value' is not a number"
            }
        }
        foreach name {from to} value [list $from $to] {
            if {![regexp {^[0-9]+$} $value]} {
                error "$path line $number: $name '$value' is not a whole number"
            }
        }
        set key [list [scan $from %d] [scan $to %d]]
        if {[dict exists $rows $key]} {
            error "$path line $number: transition [join $key ->] is already on line [lindex [dict get $rows $key] 1]"
        }
        dict set rows $key [list [expr {double($energy)}] $number]
    }
    if {!$count} {
        error "$path: no header line"
    }
    if {![dict size $rows]} {
        error "$path: no transitions"
    }
    return $rows
}

# One panel's transitions as {from to egal kit}, sorted by from, then
# to. Both files must hold the same transitions.
proc egal::transitions::pair {egal_path kit_path} {
    set egal [read_energies $egal_path]
    set kit [read_energies $kit_path]
    foreach {one one_path other other_path} [list $egal $egal_path $kit $kit_path \
            $kit $kit_path $egal $egal_path] {
        dict for {key entry} $one {
            if {![dict exists $other $key]} {
                error "$one_path line [lindex $entry 1]: transition [join $key ->] is not in $other_path"
            }
        }
    }

    # lsort is stable, so sorting by to and then by from orders both
    set keys [lsort -integer -index 0 [lsort -integer -index 1 [dict keys $egal]]]
    return [lmap key $keys {
        list {*}$key [lindex [dict get $egal $key] 0] [lindex [dict get $kit $key] 0]
    }]
}

#-----------------------------------------------------------------------
# Scale and labels
#-----------------------------------------------------------------------

# Shared y range, from zero (or the lowest energy if below zero) to the
# largest energy of any panel and family rounded up to a step of 1, 2 or
# 5 times a power of ten.
proc egal::transitions::scale {panels} {
    set energies {}
    foreach panel $panels {
        foreach row [dict get $panel rows] {
            lappend energies {*}[lrange $row 2 3]
        }
    }
    set low [expr {min(0.0, [tcl::mathfunc::min {*}$energies])}]
    set high [tcl::mathfunc::max {*}$energies]
    if {$high <= 0} {
        set high 1.0
    }

    set rough [expr {($high - $low) / 5.0}]
    set magnitude [expr {10.0 ** floor(log10($rough))}]
    foreach factor {1 2 5 10} {
        set step [expr {$factor * $magnitude}]
        if {$step >= $rough} {
            break
        }
    }
    set ticks [expr {int(ceil($high / $step))}]
    return [dict create low $low high [expr {$ticks * $step}] step $step ticks $ticks]
}

# input states in binary, first input as the most significant bit
proc egal::transitions::label {from to bits} {
    return [format "%0*b->%0*b" $bits $from $bits $to]
}

proc egal::transitions::width {rows} {
    set largest 0
    foreach row $rows {
        set largest [expr {max($largest, [lindex $row 0], [lindex $row 1])}]
    }
    set bits 1
    while {$largest >= (1 << $bits)} {
        incr bits
    }
    return $bits
}

proc egal::transitions::escape {text} {
    return [string map {& &amp; < &lt; > &gt;} $text]
}

#-----------------------------------------------------------------------
# Page layout
#-----------------------------------------------------------------------

# A panel whose transitions would stand closer than the pitch in one
# column spans the whole row, so that a three-input cell's 64 labels
# stay apart.
proc egal::transitions::span {panel} {
    variable columns
    variable panel_width
    variable pitch
    return [expr {[llength [dict get $panel rows]] * $pitch > $panel_width ? $columns : 1}]
}

# panel rows, columns and spans
proc egal::transitions::place {panels} {
    variable columns
    set places {}
    set row 0
    set column 0
    foreach panel $panels {
        set span [span $panel]
        if {$column + $span > $columns} {
            incr row
            set column 0
        }
        lappend places [list $row $column $span]
        incr column $span
    }
    return $places
}

#-----------------------------------------------------------------------
# Drawing
#-----------------------------------------------------------------------

# one panel of paired bars
proc egal::transitions::panel {left top width panel range} {
    variable panel_height
    set low [dict get $range low]
    set high [dict get $range high]
    set step [dict get $range step]
    set rows [dict get $panel rows]
    set bits [width $rows]
    set bottom [expr {$top + $panel_height}]
    set right [expr {$left + $width}]
    set y [list apply {{top height low high value} {
        expr {$top + $height * ($high - $value) / ($high - $low)}
    }} $top $panel_height $low $high]
    set zero [{*}$y 0.0]
    set parts {}

    # title and frame
    lappend parts [format {<text x="%.1f" y="%.1f" class="title">%s and %s</text>} \
        $left [expr {$top - 10}] [escape [dict get $panel cell]] [escape [dict get $panel kit_cell]]]
    set decimals [expr {max(0, -int(floor(log10($step))))}]
    for {set k [expr {int(ceil($low / $step))}]} {$k <= [dict get $range ticks]} {incr k} {
        set value [expr {$k * $step}]
        set level [{*}$y $value]
        lappend parts [format {<line x1="%.1f" y1="%.1f" x2="%.1f" y2="%.1f" class="grid"/>} \
            $left $level $right $level]
        lappend parts [format {<text x="%.1f" y="%.1f" class="tick" text-anchor="end">%.*f</text>} \
            [expr {$left - 6}] [expr {$level + 4}] $decimals $value]
    }
    lappend parts [format {<rect x="%.1f" y="%.1f" width="%d" height="%d" class="frame"/>} \
        $left $top $width $panel_height]
    if {$low < 0} {
        lappend parts [format {<line x1="%.1f" y1="%.1f" x2="%.1f" y2="%.1f" class="zero"/>} \
            $left $zero $right $zero]
    }

    # bars and transition labels
    set group [expr {double($width) / [llength $rows]}]
    set bar [expr {min(0.38 * $group, 24.0)}]
    set index 0
    foreach row $rows {
        lassign $row from to egal kit
        set name [label $from $to $bits]
        set centre [expr {$left + ($index + 0.5) * $group}]
        foreach family {egal kit} value [list $egal $kit] x [list [expr {$centre - $bar - 1}] [expr {$centre + 1}]] {
            set level [{*}$y $value]
            lappend parts [format {<rect x="%.1f" y="%.1f" width="%.1f" height="%.1f" class="%s"><title>%s %s %.3f fJ</title></rect>} \
                $x [expr {min($level, $zero)}] $bar [expr {abs($zero - $level)}] $family $name $family $value]
        }
        set base [expr {$bottom + 8}]
        lappend parts [format {<text x="%.1f" y="%.1f" class="tick" text-anchor="end" transform="rotate(-90 %.1f %.1f)">%s</text>} \
            [expr {$centre + 3}] $base [expr {$centre + 3}] $base $name]
        incr index
    }

    # axis titles
    lappend parts [format {<text x="%.1f" y="%.1f" class="label" text-anchor="middle">input transition</text>} \
        [expr {$left + $width / 2.0}] [expr {$bottom + 62}]]
    set middle [expr {$top + $panel_height / 2.0}]
    lappend parts [format {<text x="%.1f" y="%.1f" class="label" text-anchor="middle" transform="rotate(-90 %.1f %.1f)">energy (fJ)</text>} \
        [expr {$left - 48}] $middle [expr {$left - 48}] $middle]
    return [join $parts \n]
}

# Whole SVG. Every spec is {cell egal_energies kit_cell kit_energies}.
proc egal::transitions::svg {run specs} {
    variable point
    variable columns
    variable panel_width
    variable panel_height
    variable left_margin
    variable top_margin
    variable column_gap
    variable row_gap
    if {![llength $specs]} {
        error "no panel given, at least one CELL EGAL_ENERGIES KIT_CELL KIT_ENERGIES is needed"
    }

    # read every file before drawing
    set panels {}
    foreach spec $specs {
        lassign $spec cell egal_path kit_cell kit_path
        lappend panels [dict create cell $cell kit_cell $kit_cell rows [pair $egal_path $kit_path]]
    }
    set range [scale $panels]

    # page
    set places [place $panels]
    set across [tcl::mathfunc::max {*}[lmap place $places {expr {[lindex $place 1] + [lindex $place 2]}}]]
    set down [expr {[tcl::mathfunc::max {*}[lmap place $places {lindex $place 0}]] + 1}]
    set width [expr {$left_margin + $across * ($panel_width + $column_gap)}]
    set height [expr {$top_margin + $down * ($panel_height + $row_gap)}]
    set lines [list {<?xml version="1.0" encoding="UTF-8"?>} \
        "<!-- generated by char/plot_transitions.tcl, do not edit -->" \
        [format {<svg xmlns="http://www.w3.org/2000/svg" width="%d" height="%d" viewBox="0 0 %d %d">} \
            $width $height $width $height] \
        {<style>.frame{fill:none;stroke:#444;stroke-width:1}.grid{stroke:#ddd;stroke-width:1}
.zero{stroke:#444;stroke-width:1}.egal{fill:#1f5fa8}.kit{fill:#d9822b}
.heading{font:15px sans-serif}.caption{font:11px sans-serif;fill:#444}.title{font:13px sans-serif}
.tick{font:10px sans-serif;fill:#444}.label{font:11px sans-serif}</style>} \
        [format {<rect width="%d" height="%d" fill="white"/>} $width $height]]

    # heading and legend
    lappend lines [format {<text x="%d" y="26" class="heading">Energy of every input transition, egal cell against the nearest kit cell (%s)</text>} \
        $left_margin $point]
    lappend lines [format {<text x="%d" y="44" class="caption">Run: %s</text>} $left_margin [escape $run]]
    set key $left_margin
    foreach family {egal kit} text {"egal cell" "kit cell (sg13g2)"} {
        lappend lines [format {<rect x="%d" y="54" width="12" height="12" class="%s"/>} $key $family]
        lappend lines [format {<text x="%d" y="64" class="label">%s</text>} [expr {$key + 18}] $text]
        incr key 130
    }

    # panels, row by row
    foreach panel $panels place $places {
        lassign $place row column span
        set left [expr {$left_margin + $column * ($panel_width + $column_gap)}]
        set top [expr {$top_margin + $row * ($panel_height + $row_gap)}]
        set extent [expr {$span * $panel_width + ($span - 1) * $column_gap}]
        lappend lines [panel $left $top $extent $panel $range]
    }
    lappend lines "</svg>"
    return [join $lines \n]\n
}

#-----------------------------------------------------------------------
# Command line
#-----------------------------------------------------------------------

proc egal::transitions::main {arguments} {
    set specs {}
    foreach {cell egal_path kit_cell kit_path} [lrange $arguments 2 end] {
        lappend specs [list $cell $egal_path $kit_cell $kit_path]
    }
    lassign $arguments output run
    set text [svg $run $specs]
    set handle [open $output w]
    puts -nonewline $handle $text
    close $handle
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 2 || [llength $argv] % 4 != 2} {
        puts stderr "usage: plot_transitions.tcl SVG RUN CELL EGAL_ENERGIES KIT_CELL KIT_ENERGIES ?CELL EGAL_ENERGIES KIT_CELL KIT_ENERGIES ...?"
        exit 2
    }
    if {[catch {egal::transitions::main $argv} message]} {
        puts stderr "plot_transitions.tcl: $message"
        exit 1
    }
}
