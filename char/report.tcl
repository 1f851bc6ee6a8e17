#!/usr/bin/env tclsh
#=======================================================================
# report.tcl    doc/results.rst from the corner runs and signoff
#=======================================================================

source [file join [file dirname [file normalize [info script]]] corners.tcl]
package require json

namespace eval egal::report {
    variable kit_lef [file join ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_stdcell.lef]
}

#-----------------------------------------------------------------------
# Inputs
#-----------------------------------------------------------------------

# figures of a full signoff run
proc egal::report::signoff_figures {path cells} {
    set report [json::json2dict [egal::spice::read_text $path "signoff report"]]
    if {![dict exists $report verdict] || ![dict exists $report figures]} {
        error "$path: no verdict or figures"
    }
    if {[dict get $report verdict] eq "PARTIAL"} {
        error "$path: a partial signoff run holds no spec figures; run make first"
    }
    set figures [dict create verdict [dict get $report verdict] \
        time [clock format [file mtime $path] -format "%Y-%m-%d %H:%M UTC" -gmt 1]]
    foreach cell $cells {
        foreach {key name} [list area $cell.area_um2 ned spec.ned_$cell errors spec.errors_$cell] {
            if {![dict exists $report figures $name]} {
                error "$path: no figure $name"
            }
            dict set figures $cell $key [dict get $report figures $name]
        }
    }
    return $figures
}

# kit cell areas (um2)
proc egal::report::kit_areas {path cells} {
    set text [egal::spice::read_text $path "kit LEF"]
    set areas [dict create]
    foreach cell $cells {
        if {![regexp "\nMACRO $cell\n.*?\n\\s*SIZE (\\S+) BY (\\S+) ;" $text -> width height]} {
            error "$path: no SIZE of $cell"
        }
        dict set areas $cell [expr {$width * $height}]
    }
    return $areas
}

#-----------------------------------------------------------------------
# Tables
#-----------------------------------------------------------------------

# reStructuredText simple table
proc egal::report::table {header rows} {
    set widths [lmap title [lindex $header 0] {string length $title}]
    foreach row [concat $header $rows] {
        if {[llength $row] != [llength $widths]} {
            error "table row '$row' has [llength $row] columns, expected [llength $widths]"
        }
        set widths [lmap width $widths entry $row {expr {max($width, [string length $entry])}}]
    }
    set rule [join [lmap width $widths {string repeat = $width}] "  "]
    set lines [list $rule]
    foreach row $header {
        lappend lines [Line $row $widths]
    }
    lappend lines $rule
    foreach row $rows {
        lappend lines [Line $row $widths]
    }
    lappend lines $rule
    return [join $lines \n]
}

proc egal::report::Line {row widths} {
    set entries [lmap entry $row width $widths {
        if {$entry eq ""} {
            set entry "\\"
        }
        format "%-*s" $width $entry
    }]
    return [string trimright [join $entries "  "]]
}

# underlined section title
proc egal::report::heading {title {mark =}} {
    return [list $title [string repeat $mark [string length $title]] ""]
}

proc egal::report::Relative {path} {
    set path [file normalize $path]
    set root $egal::spice::root/
    if {[string first $root $path] == 0} {
        return [string range $path [string length $root] end]
    }
    return $path
}

proc egal::report::point {process vdd temp freq} {
    return [list $process [format %.2f $vdd] $temp $freq]
}

# egal beside kit, per point
proc egal::report::energy_rows {rows cell kit limits} {
    set kits [dict create]
    foreach row $rows {
        lassign $row family name process vdd temp freq seed eav ned nsd errors
        if {$family eq "kit" && $name eq $kit} {
            dict set kits [list $process $vdd $temp $freq] [list $eav $ned $nsd]
        }
    }
    set table {}
    foreach row $rows {
        lassign $row family name process vdd temp freq seed eav ned nsd errors
        if {$family ne "egal" || $name ne $cell} {
            continue
        }
        if {![dict exists $kits [list $process $vdd $temp $freq]]} {
            error "no $kit run at $process $vdd V $temp C $freq MHz"
        }
        lassign [dict get $kits [list $process $vdd $temp $freq]] kit_eav kit_ned kit_nsd
        set mark [expr {$ned > [dict get $limits $cell ned] || $errors > [dict get $limits $cell errors] ? "missed" : "met"}]
        lappend table [list {*}[point $process $vdd $temp $freq] [format %.3f $eav] [format %.2f $ned] \
            [format %.2f $nsd] $errors $mark [format %.3f $kit_eav] [format %.1f $kit_ned] [format %.1f $kit_nsd]]
    }
    return $table
}

# worst %NED, rated and hot
proc egal::report::worst_points {rows cell} {
    set worst [dict create]
    foreach row $rows {
        lassign $row family name process vdd temp freq seed eav ned nsd errors
        if {$family ne "egal" || $name ne $cell} {
            continue
        }
        set range [expr {$temp > 125 ? "hot" : "rated"}]
        if {![dict exists $worst $range] || $ned > [lindex [dict get $worst $range] 0]} {
            dict set worst $range [list $ned [point $process $vdd $temp $freq]]
        }
    }
    foreach range {rated hot} {
        if {![dict exists $worst $range]} {
            error "no $range points of $cell"
        }
    }
    return $worst
}

#-----------------------------------------------------------------------
# Document
#-----------------------------------------------------------------------

proc egal::report::write {path points_path signoff kit_areas} {
    lassign [egal::corners::read_points $points_path] run rows
    set cells [egal::cells::names]
    set limits [egal::corners::limits [file join $egal::spice::root signoff egal.limits.toml] $cells]
    set lines [list "============" "egal results" "============" "" \
        ".. Generated by char/report.tcl (make report) from the corner runs and" \
        "   signoff's report.json. Edits are lost at the next make report." ""]
    lappend lines {*}[runs_section $run $points_path $signoff] \
        {*}[balance_section $rows $cells $limits] \
        {*}[nominal_section $rows $cells $signoff] \
        {*}[independence_section $rows] \
        {*}[mismatch_section $rows $points_path] \
        {*}[area_section $cells $signoff $kit_areas]
    lappend lines {*}[heading "7 Energy of each transition"] \
        "The figure below gives the energy of every input transition of each" \
        "cell beside its kit cell at tt, 1.2 V, 27 C and 10 MHz (run A)." "" \
        ".. image:: transitions.svg" ""

    set handle [open $path w]
    puts -nonewline $handle [join $lines \n]
    close $handle
    return $run
}

proc egal::report::runs_section {run points_path signoff} {
    variable kit_lef
    return [list {*}[heading "1 Runs"] \
        "The tables below name the run that made them. This file was written at" \
        "revision [egal::corners::revision]." "" \
        [table {{Run Source}} [list \
            [list A "$run ([Relative $points_path])"] \
            [list B "signoff run signoff/egal.toml, verdict [dict get $signoff verdict], report.json of [dict get $signoff time]"] \
            [list C "the kit's LEF, \$PDK_ROOT/[file join {*}[file split $kit_lef]]"]]] ""]
}

proc egal::report::balance_section {rows cells limits} {
    set lines [list {*}[heading "2 Energy balance"] \
        "The table below gives the greatest %NED of each egal cell from -40 to" \
        "125 C and at 150 C (run A), against the specification's 10 %NED." ""]
    set summary {}
    foreach cell $cells {
        set worst [worst_points $rows $cell]
        lassign [dict get $worst rated] rated rated_point
        lassign [dict get $worst hot] hot hot_point
        lappend summary [list $cell [format %.2f $rated] [join $rated_point " "] [format %.2f $hot] [join $hot_point " "]]
    }
    lappend lines [table {{Cell "%NED" "Where (process, V, C, MHz)" "%NED 150 C" "Where"}} $summary] ""

    lappend lines "Each table below gives an egal cell's Eav, %NED, %NSD and output errors" \
        "beside its nearest kit cell at every point of run A. The kit cell is" \
        "supplied from the corner's VDD, its true-rail inputs switch once a" \
        "period with 0.1 ns edges through the same de Bruijn sequence, and its" \
        "output carries 10 fF. A point above the specification's %NED or with" \
        "an output error is marked missed. A kit cycle that leaves the output" \
        "unchanged can return a little charge to VDD, so the kit's %NED can" \
        "exceed 100." ""
    set index 1
    foreach cell $cells {
        set kit [egal::kitcell::nearest $cell]
        lappend lines {*}[heading "2.$index $cell beside $kit" -] \
            [table {{Process VDD "T (C)" MHz "Eav fJ" "%NED" "%NSD" Errors Spec "Kit Eav fJ" "Kit %NED" "Kit %NSD"}} \
                [energy_rows $rows $cell $kit $limits]] ""
        incr index
    }
    return $lines
}

# nominal corners against signoff
proc egal::report::nominal_section {rows cells signoff} {
    set lines [list {*}[heading "3 Nominal corners against sign-off"] \
        "The table below gives the greatest %NED of each cell at the" \
        "specification's nominal corners (tt at 1.2 V and 27 C, ss at 1.08 V and" \
        "125 C) from run A beside the worst that sign-off reports (run B) from" \
        "its own runs of the same bench." ""]
    set nominal {}
    foreach cell $cells {
        set greatest 0.0
        set errors 0
        foreach row $rows {
            lassign $row family name process vdd temp freq seed eav ned nsd count
            if {$family eq "egal" && $name eq $cell
                    && [lsearch -exact $egal::corners::nominal [list $process [expr {double($vdd)}] $temp]] >= 0} {
                set greatest [expr {max($greatest, $ned)}]
                incr errors $count
            }
        }
        lappend nominal [list $cell [format %.2f $greatest] $errors \
            [format %.2f [dict get $signoff $cell ned]] [format %d [expr {round([dict get $signoff $cell errors])}]]]
    }
    lappend lines [table {{Cell "%NED (A)" "Errors (A)" "%NED (B)" "Errors (B)"}} $nominal] ""
    return $lines
}

proc egal::report::independence_section {rows} {
    set lines [list {*}[heading "4 Gate independence"] \
        "The table below gives, at every point of run A, the population sigma of" \
        "Eav across egal_and2, egal_or2 and egal_xor2 and its share of their" \
        "mean, beside the same figures of sg13g2_and2_1, sg13g2_or2_1 and" \
        "sg13g2_xor2_1." ""]
    set table [egal::corners::independence $rows $egal::corners::independent]
    set kit [dict create]
    foreach entry $table {
        if {[lindex $entry 0] eq "kit"} {
            dict set kit [lrange $entry 1 4] [lrange $entry 5 7]
        }
    }
    set independence {}
    foreach entry $table {
        lassign $entry family process vdd temp freq spread mean share
        if {$family ne "egal"} {
            continue
        }
        lassign [dict get $kit [list $process $vdd $temp $freq]] kit_spread kit_mean kit_share
        lappend independence [list {*}[point $process $vdd $temp $freq] [format %.3f $spread] [format %.2f $share] \
            [format %.3f $kit_spread] [format %.2f $kit_share]]
    }
    lappend lines [table {{Process VDD "T (C)" MHz "Sigma fJ" "% of mean" "Kit sigma fJ" "Kit % of mean"}} \
        $independence] ""
    set greatest {}
    foreach family {egal kit} {
        lassign [egal::corners::worst $table $family] family process vdd temp freq spread mean share
        lappend greatest [format "%s %.2f %% (%.3f fJ) at %s" $family $share $spread [join [point $process $vdd $temp $freq] " "]]
    }
    lappend lines "The greatest shares are [join $greatest {, and }] (process, V, C, MHz)." ""
    return $lines
}

proc egal::report::mismatch_section {rows points_path} {
    set lines [list {*}[heading "5 Mismatch"] \
        "The table below gives the %NED of each egal cell with the kit's" \
        "mismatch sections and ten fixed seeds (run A). The specification's" \
        "limits are nominal, so these figures are reported and not judged." ""]
    set mismatch {}
    foreach entry [egal::corners::mismatch $rows] {
        lassign $entry cell process vdd temp freq seeds mean spread least worst seed errors
        lappend mismatch [list $cell {*}[point $process $vdd $temp $freq] $seeds [format %.2f $mean] \
            [format %.2f $spread] [format %.2f $least] [format %.2f $worst] $seed $errors]
    }
    if {[llength $mismatch] == 0} {
        error "$points_path: no mismatch points"
    }
    lappend lines [table {{Cell Process VDD "T (C)" MHz Seeds "Mean %NED" Sigma Least Worst "Worst seed" Errors}} \
        $mismatch] ""
    return $lines
}

proc egal::report::area_section {cells signoff kit_areas} {
    set lines [list {*}[heading "6 Area"] \
        "The table below gives the area of each egal cell (run B) beside its" \
        "kit cell's (run C)." ""]
    set areas {}
    foreach cell $cells {
        set kit [egal::kitcell::nearest $cell]
        set area [dict get $signoff $cell area]
        set kit_area [dict get $kit_areas $kit]
        lappend areas [list $cell [format %.2f $area] $kit [format %.2f $kit_area] [format %.2f [expr {$area / $kit_area}]]]
    }
    lappend lines [table {{Cell "Area um2" "Kit cell" "Kit area um2" Ratio}} $areas] ""
    return $lines
}

#-----------------------------------------------------------------------
# Main
#-----------------------------------------------------------------------

proc egal::report::main {argv} {
    variable kit_lef
    set root $egal::spice::root
    set options [dict create points [file join $root build corners points.txt] \
        signoff [file join $root build signoff egal report.json] \
        out [file join $root doc results.rst] plot [file join $root doc transitions.svg]]
    set options [egal::bench::parse_options $argv $options \
        "usage: report.tcl ?-points FILE? ?-signoff FILE? ?-out FILE? ?-plot FILE?"]
    if {![info exists ::env(PDK_ROOT)]} {
        set ::env(PDK_ROOT) /opt/pdk
    }
    set cells [egal::cells::names]
    set signoff [signoff_figures [dict get $options signoff] $cells]
    set areas [kit_areas [file join $::env(PDK_ROOT) $kit_lef] [lmap cell $cells {egal::kitcell::nearest $cell}]]
    set run [write [dict get $options out] [dict get $options points] $signoff $areas]

    set folder [file dirname [dict get $options points]]
    set arguments {}
    foreach cell $cells {
        set kit [egal::kitcell::nearest $cell]
        lappend arguments $cell [file join $folder egal $cell tt_1p20V_27C_10MHz energies.txt] \
            $kit [file join $folder kit $kit tt_1p20V_27C_10MHz energies.txt]
    }
    exec tclsh [file join $root char plot_transitions.tcl] [dict get $options plot] $run {*}$arguments
    puts "report: [dict get $options out] and [dict get $options plot]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {egal::report::main $argv} message]} {
        puts stderr "report.tcl: $message"
        exit 1
    }
}
