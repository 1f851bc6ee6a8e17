#!/usr/bin/env tclsh
#=======================================================================
# corners.tcl    egal and kit cells over corners and mismatch
#=======================================================================

source [file join [file dirname [file normalize [info script]]] kit_cell.tcl]

namespace eval egal::corners {
    variable processes {tt ff ss sf fs}
    variable temperatures {-40 27 125 150}
    variable frequencies {1 10 100}
    # supply corners
    variable supplies {ss 1.08 ff 1.32}
    # nominal corners
    variable nominal {{tt 1.2 27} {ss 1.08 125}}
    variable mismatch_points {{ff 1.2 125 1} {tt 1.2 27 10}}
    variable seeds {1 2 3 4 5 6 7 8 9 10}
    variable independent {egal_and2 egal_or2 egal_xor2}
    # cell that drives every input pair of the egal runs
    variable driver egal_buf
    variable row brief:report:corners
}

#-----------------------------------------------------------------------
# Points
#-----------------------------------------------------------------------

# points of a set
proc egal::corners::points {set} {
    variable processes
    variable temperatures
    variable frequencies
    variable supplies
    variable nominal
    set points {}
    switch -- $set {
        all {
            set corners {}
            foreach process $processes {
                lappend corners [list $process 1.2]
            }
            foreach {process vdd} $supplies {
                lappend corners [list $process $vdd]
            }
            foreach corner $corners {
                foreach temp $temperatures {
                    foreach freq $frequencies {
                        lappend points [list {*}$corner $temp $freq]
                    }
                }
            }
        }
        ci {
            foreach corner $nominal {
                foreach freq $frequencies {
                    lappend points [list {*}$corner $freq]
                }
            }
        }
        default {
            error "unknown set of points '$set', expected all or ci"
        }
    }
    return $points
}

# folder name of a point
proc egal::corners::name {point {seed ""}} {
    lassign $point process vdd temp freq
    set name [format "%s_%sV_%sC_%sMHz" $process [string map {. p} [format %.2f $vdd]] \
        [string map {- m} $temp] $freq]
    if {$seed ne ""} {
        append name _seed$seed
    }
    return $name
}

proc egal::corners::label {cell point {seed ""}} {
    lassign $point process vdd temp freq
    set label [format "%s %s %.2f V %s C %s MHz" $cell $process $vdd $temp $freq]
    if {$seed ne ""} {
        append label " seed $seed"
    }
    return $label
}

#-----------------------------------------------------------------------
# Runs
#-----------------------------------------------------------------------

# The netlists are copied beside the runs, so that a rebuilt netlist of
# the same content keeps their logs. Every egal run has its input pairs
# driven by the extracted driver cell, whose change reruns them all.
proc egal::corners::runs {folder cells points {mismatch {}}} {
    variable seeds
    variable driver
    set copies [dict create]
    set driver_copy [copy $folder $driver copies]
    set driver_changed [dict get $copies $driver]
    set runs {}
    foreach cell $cells {
        set kit [egal::kitcell::nearest $cell]
        foreach {family name} [list egal $cell kit $kit] {
            set netlist [copy $folder $name copies]
            set changed [dict get $copies $name]
            set drive {}
            if {$family eq "egal"} {
                set changed [expr {$changed || $driver_changed}]
                set drive [dict create cell $driver netlist $driver_copy]
            }
            foreach point $points {
                lappend runs [run $folder $family $name $point "" $netlist $changed $drive]
            }
            if {$family eq "egal"} {
                foreach point $mismatch {
                    foreach seed $seeds {
                        lappend runs [run $folder mismatch $name $point $seed $netlist $changed $drive]
                    }
                }
            }
        }
    }
    return $runs
}

# copy of an extracted netlist, made once; copies holds whether it changed
proc egal::corners::copy {folder name copiesName} {
    upvar 1 $copiesName copies
    set path [file join $folder netlists $name.spice]
    if {![dict exists $copies $name]} {
        set source [file join $egal::spice::root build extracted $name.spice]
        file mkdir [file dirname $path]
        dict set copies $name [egal::spice::update $path \
            [egal::spice::read_text $source "extracted netlist (signoff extract)"]]
    }
    return $path
}

proc egal::corners::run {folder family cell point seed netlist changed {driver {}}} {
    lassign $point process vdd temp freq
    set place [file join $folder $family $cell [name $point $seed]]
    file mkdir $place
    if {[egal::spice::update [file join $place header.spice] \
            [egal::spice::header_text $process $temp $vdd $seed]]} {
        set changed 1
    }
    set options [dict create cell $cell header [file join $place header.spice] netlist $netlist \
        level $vdd frequency $freq steps 800]
    if {$family eq "kit"} {
        set deck [file join $place kit.sp]
        set text [egal::kitcell::deck [dict merge $options [dict create load $egal::kitcell::load]]]
    } else {
        set deck [file join $place energy.sp]
        set text [egal::bench::deck [dict merge $options [dict create driver $driver]]]
    }
    return [list $family $cell $point $seed [label $cell $point $seed] $deck $text $place $changed]
}

# Launch egal runs before kit runs and cells with more inputs first, so
# that the long three-input runs do not finish the pool alone. The sort
# is stable, so the runs of one cell keep their order.
proc egal::corners::order {runs} {
    set keys [lmap run $runs {
        lassign $run family cell
        set inputs [expr {$family eq "kit" ? [lindex [egal::kitcell::function $cell] 0] : [egal::cells::inputs $cell]}]
        expr {($family eq "kit" ? 0 : 100) + [llength $inputs]}
    }]
    return [lsort -indices -integer -decreasing $keys]
}

# run and read every deck
proc egal::corners::run_all {runs jobs} {
    set order [order $runs]
    set pool [lmap index $order {lrange [lindex $runs $index] 4 end}]
    lassign [egal::spice::run_kept $pool $jobs corners] launched kept
    set logs [lrepeat [llength $runs] ""]
    foreach index $order log $launched {
        lset logs $index $log
    }
    set rows {}
    foreach run $runs log $logs {
        lassign $run family cell point seed name deck text place
        lassign $point process vdd temp freq
        if {$family eq "kit"} {
            set figures [egal::kitcell::results $cell $vdd $log]
            egal::kitcell::write_energies [file join $place energies.txt] [dict get $figures cycles]
        } else {
            set figures [egal::bench::results $cell $vdd $log]
            egal::bench::write_energies [file join $place energies.txt] [dict get $figures cycles]
        }
        lappend rows [list $family $cell $process $vdd $temp $freq [expr {$seed eq "" ? "-" : $seed}] \
            {*}[lmap key {eav ned nsd errors} {dict get $figures $key}]]
    }
    return [list $rows $kept]
}

#-----------------------------------------------------------------------
# Points file
#-----------------------------------------------------------------------

proc egal::corners::write_points {path rows run} {
    set handle [open $path w]
    puts $handle "# $run"
    puts $handle [format "%-9s %-14s %-7s %-5s %-5s %-5s %-5s %-10s %-9s %-9s %s" \
        family cell process vdd temp freq seed eav_fJ ned_pct nsd_pct errors]
    foreach row $rows {
        puts $handle [format "%-9s %-14s %-7s %-5.2f %-5s %-5s %-5s %-10.4f %-9.3f %-9.3f %d" {*}$row]
    }
    close $handle
}

# points file and its run line
proc egal::corners::read_points {path} {
    set text [egal::spice::read_text $path "points file"]
    set run ""
    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string index $line 0] eq "#"} {
            set run [string trim [string range $line 1 end]]
            continue
        }
        if {[string trim $line] eq "" || [lindex $line 0] eq "family"} {
            continue
        }
        if {[llength $line] != 11} {
            error "$path line $number: expected 11 fields, got '$line'"
        }
        lassign $line family cell process vdd temp freq seed eav ned nsd errors
        if {$family ni {egal kit mismatch}} {
            error "$path line $number: unknown family '$family'"
        }
        foreach value [list $vdd $temp $freq $eav $ned $nsd $errors] {
            if {![string is double -strict $value]} {
                error "$path line $number: '$value' is not a number"
            }
        }
        lappend rows $line
    }
    if {$run eq ""} {
        error "$path: no run line"
    }
    if {[llength $rows] == 0} {
        error "$path: no points"
    }
    return [list $run $rows]
}

#-----------------------------------------------------------------------
# Specification limits
#-----------------------------------------------------------------------

# spec limits of each cell
proc egal::corners::limits {path cells} {
    set text [egal::spice::read_text $path "limits file"]
    set rows [dict create]
    foreach block [lrange [split [regsub -all {\[\[spec\]\]} $text \x01] \x01] 1 end] {
        if {[regexp {\nname\s*=\s*"([^"]+)"} \n$block -> name]
                && [regexp {\nmax\s*=\s*([-0-9.eE+]+)} \n$block -> max]} {
            dict set rows $name $max
        }
    }
    set limits [dict create]
    foreach cell $cells {
        foreach figure {ned errors} {
            if {![dict exists $rows ${figure}_$cell]} {
                error "$path: no spec row ${figure}_$cell with a max"
            }
            dict set limits $cell $figure [dict get $rows ${figure}_$cell]
        }
    }
    return $limits
}

#-----------------------------------------------------------------------
# Misses and the pending list
#-----------------------------------------------------------------------

# egal points over the limits
proc egal::corners::misses {rows limits} {
    set misses {}
    foreach row $rows {
        lassign $row family cell process vdd temp freq seed eav ned nsd errors
        if {$family ne "egal"} {
            continue
        }
        if {![dict exists $limits $cell]} {
            error "no limits for $cell"
        }
        if {$ned > [dict get $limits $cell ned] || $errors > [dict get $limits $cell errors]} {
            lappend misses [list [label $cell [list $process $vdd $temp $freq]] $ned $errors]
        }
    }
    return $misses
}

# Every miss must be named in the pending row. Over every point, a row
# with no miss under it is stale. Returns the lines to print.
proc egal::corners::check_pending {path misses {complete 1}} {
    variable row
    set text [egal::spice::read_text $path "pending list"]
    set reason ""
    set found 0
    foreach line [split $text \n] {
        if {[lindex $line 0] eq $row} {
            set found 1
            set reason [string trim [string range [string trimleft $line] [string length $row] end]]
        }
    }
    set lines {}
    set unlisted {}
    foreach miss $misses {
        lassign $miss label ned errors
        set line [format "corners: %s: %.3f %%NED, %d output errors" $label $ned $errors]
        if {$found && [string first $label $reason] >= 0} {
            lappend lines "$line (listed miss)"
        } else {
            lappend unlisted $line
        }
    }
    if {[llength $unlisted]} {
        error "[join $unlisted \n]\n[llength $unlisted] points miss the specification and are not\
            named in the row $row of $path"
    }
    if {[llength $misses] == 0 && $found && $complete} {
        error "$path: the row $row is stale, every point meets the specification"
    }
    return $lines
}

#-----------------------------------------------------------------------
# Gate independence and mismatch
#-----------------------------------------------------------------------

# population sigma and mean
proc egal::corners::sigma {values} {
    if {[llength $values] == 0} {
        error "no values"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    return [list [expr {sqrt($squares / [llength $values])}] $mean]
}

# Eav spread across cells
proc egal::corners::independence {rows cells} {
    set eav [dict create]
    set points {}
    foreach row $rows {
        lassign $row family cell process vdd temp freq seed value
        if {$family ni {egal kit}} {
            continue
        }
        set key [list $family $process $vdd $temp $freq]
        dict set eav $key $cell $value
        if {$key ni $points} {
            lappend points $key
        }
    }
    set table {}
    foreach key $points {
        set names [expr {[lindex $key 0] eq "kit" ? [lmap cell $cells {egal::kitcell::nearest $cell}] : $cells}]
        set values {}
        foreach name $names {
            if {![dict exists $eav $key $name]} {
                error "no Eav of $name at [lrange $key 1 end]"
            }
            lappend values [dict get $eav $key $name]
        }
        lassign [sigma $values] spread mean
        lappend table [list {*}$key $spread $mean [expr {100.0 * $spread / $mean}]]
    }
    return $table
}

# largest share of a family
proc egal::corners::worst {table family} {
    set worst {}
    foreach entry $table {
        if {[lindex $entry 0] eq $family && ($worst eq "" || [lindex $entry 7] > [lindex $worst 7])} {
            set worst $entry
        }
    }
    if {$worst eq ""} {
        error "no points of family $family"
    }
    return $worst
}

# %NED spread over the seeds
proc egal::corners::mismatch {rows} {
    set groups [dict create]
    foreach row $rows {
        lassign $row family cell process vdd temp freq seed eav ned nsd errors
        if {$family eq "mismatch"} {
            dict lappend groups [list $cell $process $vdd $temp $freq] [list $seed $ned $errors]
        }
    }
    set table {}
    dict for {key samples} $groups {
        set values [lmap sample $samples {lindex $sample 1}]
        lassign [sigma $values] spread mean
        set worst [lindex $samples 0]
        foreach sample $samples {
            if {[lindex $sample 1] > [lindex $worst 1]} {
                set worst $sample
            }
        }
        lappend table [list {*}$key [llength $samples] $mean $spread \
            [tcl::mathfunc::min {*}$values] [lindex $worst 1] [lindex $worst 0] \
            [tcl::mathop::+ {*}[lmap sample $samples {lindex $sample 2}]]]
    }
    return $table
}

#-----------------------------------------------------------------------
# Run record
#-----------------------------------------------------------------------

proc egal::corners::revision {} {
    if {[catch {exec git -C $egal::spice::root describe --always --dirty} revision]} {
        error "git gave no revision: $revision"
    }
    return $revision
}

#-----------------------------------------------------------------------
# Main
#-----------------------------------------------------------------------

proc egal::corners::usage {} {
    return "usage: corners.tcl ?-set all|ci? ?-dir FOLDER? ?-jobs N? ?-pending FILE? ?-limits FILE?"
}

proc egal::corners::settings {argv} {
    set root $egal::spice::root
    set options [egal::bench::parse_options $argv [dict create set all dir "" jobs "" \
        pending [file join $root signoff pending] limits [file join $root signoff egal.limits.toml]] [usage]]
    points [dict get $options set]
    if {[dict get $options dir] eq ""} {
        dict set options dir [file join $root build [expr {[dict get $options set] eq "ci" ? "corners_ci" : "corners"}]]
    }
    if {[dict get $options jobs] eq ""} {
        dict set options jobs [egal::spice::cores]
    }
    return $options
}

proc egal::corners::main {argv} {
    variable mismatch_points
    variable independent
    set options [settings $argv]
    set folder [file normalize [dict get $options dir]]
    set cells [egal::cells::names]
    set limits [limits [dict get $options limits] $cells]
    set points [points [dict get $options set]]
    set mismatch [expr {[dict get $options set] eq "all" ? $mismatch_points : {}}]

    set runs [runs $folder $cells $points $mismatch]
    puts "corners: [llength $runs] runs of [llength $cells] egal cells and their kit cells,\
        [dict get $options jobs] at a time"
    lassign [run_all $runs [dict get $options jobs]] rows kept
    set run "corners.tcl -set [dict get $options set] of [clock format [clock seconds] -format %Y-%m-%d -gmt 1],\
        revision [revision], T/800"
    if {$kept > 0} {
        append run ", $kept of [llength $runs] logs kept from an earlier run of the same decks"
    }
    write_points [file join $folder points.txt] $rows $run

    # gate independence and mismatch
    set table [independence $rows $independent]
    set handle [open [file join $folder independence.txt] w]
    puts $handle "# $run"
    puts $handle [format "%-6s %-7s %-5s %-5s %-5s %-10s %-10s %s" family process vdd temp freq sigma_fJ mean_fJ share_pct]
    foreach entry $table {
        puts $handle [format "%-6s %-7s %-5.2f %-5s %-5s %-10.4f %-10.4f %.3f" {*}$entry]
    }
    close $handle
    foreach family {egal kit} {
        lassign [worst $table $family] family process vdd temp freq spread mean share
        puts [format "corners: sigma of Eav across [join $independent {, }] (%s), greatest %.3f fJ,\
            %.2f %% of %.3f fJ at %s %.2f V %s C %s MHz" $family $spread $share $mean $process $vdd $temp $freq]
    }
    if {[llength $mismatch]} {
        set handle [open [file join $folder mismatch.txt] w]
        puts $handle "# $run"
        puts $handle [format "%-10s %-7s %-5s %-5s %-5s %-6s %-9s %-9s %-9s %-9s %-5s %s" \
            cell process vdd temp freq seeds mean_ned sigma_ned least_ned worst_ned seed errors]
        foreach entry [mismatch $rows] {
            puts $handle [format "%-10s %-7s %-5.2f %-5s %-5s %-6d %-9.3f %-9.3f %-9.3f %-9.3f %-5s %d" {*}$entry]
        }
        close $handle
    }

    foreach line [check_pending [dict get $options pending] [misses $rows $limits] \
            [expr {[dict get $options set] eq "all"}]] {
        puts $line
    }
    puts "corners: [llength $rows] points in [file join $folder points.txt]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {egal::corners::main $argv} message]} {
        puts stderr "corners.tcl: $message"
        exit 1
    }
}
