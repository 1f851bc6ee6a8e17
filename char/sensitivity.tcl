#!/usr/bin/env tclsh
#=======================================================================
# sensitivity.tcl    cell energy sensitivities to output loads
#=======================================================================

namespace eval egal::sensitivity {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]

    # run conditions
    variable process      tt
    variable temperature  27
    variable vdd          1.2
    variable frequency    10
    variable ground_load  10
    variable added        1
    variable tolerance    0.35

    # perturbed runs, each 1 fF from Y, in egal::bench::phases order
    variable loads {ground own next opposite previous}

    # columns of the bench's energies.txt that the fit reads
    variable columns {cycle from to energy_fJ y_exp y_work}
}
source [file join $egal::sensitivity::here spice.tcl]
source [file join $egal::sensitivity::here cells.tcl]

#-----------------------------------------------------------------------
# Numbers
#-----------------------------------------------------------------------

# fixed decimals, never a negative zero
proc egal::sensitivity::decimal {value places} {
    set text [format %.${places}f $value]
    if {[regexp {^-0\.?0*$} $text]} {
        set text [string range $text 1 end]
    }
    return $text
}

#-----------------------------------------------------------------------
# Runs
#-----------------------------------------------------------------------

# run names, baseline first
proc egal::sensitivity::run_names {} {
    variable loads
    return [list baseline {*}$loads]
}

# bench arguments of one run, every load given
proc egal::sensitivity::bench_arguments {cell name folder netlist} {
    variable process
    variable temperature
    variable vdd
    variable frequency
    variable ground_load
    variable added
    set load_y $ground_load
    set pc_y {0 0 0 0}
    switch -- $name {
        baseline {}
        ground   { set load_y [expr {$ground_load + $added}] }
        own      { lset pc_y 0 $added }
        next     { lset pc_y 1 $added }
        opposite { lset pc_y 2 $added }
        previous { lset pc_y 3 $added }
        default  { error "unknown run '$name'" }
    }
    return [list $cell -process $process -temp $temperature -vdd $vdd -freq $frequency \
        -netlist $netlist -dir $folder \
        -load_y $load_y -load_y_n $ground_load -pc_y $pc_y -pc_y_n {0 0 0 0} -cross 0]
}

# figures printed by the bench; every one must be there
proc egal::sensitivity::bench_figures {output} {
    set figures [dict create]
    foreach name {eav_fj ned_pct nsd_pct output_errors} {
        if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
            error "bench printed no $name"
        }
        if {![egal::spice::is_number $value]} {
            error "bench printed $name = '$value', not a number"
        }
        dict set figures $name $value
    }
    if {[dict get $figures output_errors] != 0} {
        error "bench found [dict get $figures output_errors] output errors"
    }
    return $figures
}

#-----------------------------------------------------------------------
# Energies
#-----------------------------------------------------------------------

# Rows of a bench's energies.txt as dicts keyed by column, sorted by
# cycle. A missing column, a short row, a value that is not a number or
# a gap in the cycles fails.
proc egal::sensitivity::read_energies {path} {
    variable columns
    if {![file isfile $path] || ![file readable $path]} {
        error "$path cannot be read"
    }
    set handle [open $path]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    if {[lindex $lines 0] eq ""} {
        error "$path is empty"
    }
    set header [lindex $lines 0]
    foreach column $columns {
        if {$column ni $header} {
            error "$path has no column $column"
        }
    }
    set rows [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[string trim $line] eq ""} {
            error "$path line $number is blank"
        }
        if {[llength $line] != [llength $header]} {
            error "$path line $number has [llength $line] fields, the header [llength $header]"
        }
        set row [dict create]
        foreach column $header value $line {
            if {![egal::spice::is_number $value]} {
                error "$path line $number: $column is not a number: '$value'"
            }
            dict set row $column $value
        }
        foreach column {cycle from to} {
            if {![string is digit -strict [dict get $row $column]]} {
                error "$path line $number: $column is not a whole number: '[dict get $row $column]'"
            }
        }
        set cycle [scan [dict get $row cycle] %d]
        if {[dict exists $rows $cycle]} {
            error "$path line $number: cycle $cycle appears twice"
        }
        dict set rows $cycle $row
    }
    set count [dict size $rows]
    if {$count == 0} {
        error "$path holds no cycles"
    }
    set sorted {}
    for {set cycle 1} {$cycle <= $count} {incr cycle} {
        if {![dict exists $rows $cycle]} {
            error "$path has no cycle $cycle of $count"
        }
        lappend sorted [dict get $rows $cycle]
    }
    return $sorted
}

# Y rose in a cycle when its expected hold level is above zero
proc egal::sensitivity::rose {row} {
    return [expr {[dict get $row y_exp] > 0 ? 1 : 0}]
}

# Pairs {r_i r_(i-1)} for every cycle. r_0 is the function of the
# from-state of cycle 1, the warm-up state, so cycle 1 stays in the fit.
# Each cycle must start from the state that the one before ended in, and
# y_exp must follow the cell's function.
proc egal::sensitivity::regressors {cell rows} {
    set pairs {}
    set previous ""
    foreach row $rows {
        set cycle [dict get $row cycle]
        set r [rose $row]
        if {$r != [egal::cells::evaluate $cell [dict get $row to]]} {
            error "cycle $cycle: y_exp [dict get $row y_exp] disagrees with $cell of state [dict get $row to]"
        }
        if {$previous eq ""} {
            # r_0 from the warm-up state
            set before [egal::cells::evaluate $cell [dict get $row from]]
        } else {
            if {[dict get $row from] != [dict get $previous to]} {
                error "cycle $cycle starts from state [dict get $row from], cycle [dict get $previous cycle] ended in [dict get $previous to]"
            }
            set before [rose $previous]
        }
        lappend pairs [list $r $before]
        set previous $row
    }
    return $pairs
}

# Samples {dE r_i r_(i-1)} of a perturbed run against the baseline,
# matched cycle by cycle on the same states.
proc egal::sensitivity::samples {cell baseline perturbed} {
    if {[llength $baseline] != [llength $perturbed]} {
        error "baseline has [llength $baseline] cycles, perturbed run [llength $perturbed]"
    }
    foreach base $baseline run $perturbed {
        foreach column {from to} {
            if {[dict get $base $column] != [dict get $run $column]} {
                error "cycle [dict get $base cycle]: $column state differs between baseline and perturbed run"
            }
        }
        if {[rose $base] != [rose $run]} {
            error "cycle [dict get $base cycle]: y_exp differs between baseline and perturbed run"
        }
    }
    set samples {}
    foreach base $baseline run $perturbed pair [regressors $cell $perturbed] {
        lappend samples [list [expr {[dict get $run energy_fJ] - [dict get $base energy_fJ]}] {*}$pair]
    }
    return $samples
}

#-----------------------------------------------------------------------
# Fit
#-----------------------------------------------------------------------

# Least squares of dE = c + a r + b r_before over samples {dE r
# r_before}, by the normal equations. Returns a dict of a, b and c.
proc egal::sensitivity::fit {samples} {
    # normal equations, unknowns in the order c a b
    set matrix [lrepeat 3 [lrepeat 3 0.0]]
    set vector [lrepeat 3 0.0]
    foreach sample $samples {
        if {[llength $sample] != 3} {
            error "sample is not dE, r and r_before: '$sample'"
        }
        lassign $sample change r before
        set x [list 1.0 $r $before]
        for {set i 0} {$i < 3} {incr i} {
            for {set j 0} {$j < 3} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] + [lindex $x $i] * [lindex $x $j]}]
            }
            lset vector $i [expr {[lindex $vector $i] + [lindex $x $i] * $change}]
        }
    }

    # Gaussian elimination with partial pivoting
    for {set k 0} {$k < 3} {incr k} {
        set pivot $k
        for {set i [expr {$k + 1}]} {$i < 3} {incr i} {
            if {abs([lindex $matrix $i $k]) > abs([lindex $matrix $pivot $k])} {
                set pivot $i
            }
        }
        # The counts are whole numbers, so a singular system gives an
        # exact zero or a rounding remainder far below 1e-9.
        if {abs([lindex $matrix $pivot $k]) < 1e-9} {
            error "the cycles do not separate c, a and b ([llength $samples] samples)"
        }
        if {$pivot != $k} {
            set row [lindex $matrix $k]
            lset matrix $k [lindex $matrix $pivot]
            lset matrix $pivot $row
            set value [lindex $vector $k]
            lset vector $k [lindex $vector $pivot]
            lset vector $pivot $value
        }
        for {set i [expr {$k + 1}]} {$i < 3} {incr i} {
            set factor [expr {[lindex $matrix $i $k] / [lindex $matrix $k $k]}]
            for {set j $k} {$j < 3} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] - $factor * [lindex $matrix $k $j]}]
            }
            lset vector $i [expr {[lindex $vector $i] - $factor * [lindex $vector $k]}]
        }
    }
    set solution [lrepeat 3 0.0]
    for {set i 2} {$i >= 0} {incr i -1} {
        set sum [lindex $vector $i]
        for {set j [expr {$i + 1}]} {$j < 3} {incr j} {
            set sum [expr {$sum - [lindex $matrix $i $j] * [lindex $solution $j]}]
        }
        lset solution $i [expr {$sum / [lindex $matrix $i $i]}]
    }
    lassign $solution c a b
    return [dict create a $a b $b c $c]
}

#-----------------------------------------------------------------------
# Hand check
#-----------------------------------------------------------------------

# Grounded load: PC does the work v(pc) dv(y) on the added capacitor's
# own charge, the charge left after recovery being lost in the next
# idle. In fJ for dC in fF, from the baseline's cycles where Y rose less
# those where it fell. The slower output also moves the other devices'
# currents, which this leaves out.
proc egal::sensitivity::hand {rows added} {
    set sums {0.0 0.0}
    set counts {0 0}
    foreach row $rows {
        set rose [rose $row]
        lset sums $rose [expr {[lindex $sums $rose] + [dict get $row y_work]}]
        lset counts $rose [expr {[lindex $counts $rose] + 1}]
    }
    if {[lindex $counts 1] == 0 || [lindex $counts 0] == 0} {
        error "no cycle in which Y rose, or none in which it fell, so the work is unknown"
    }
    set rose [expr {[lindex $sums 1] / [lindex $counts 1]}]
    set fell [expr {[lindex $sums 0] / [lindex $counts 0]}]
    return [dict create hand [expr {$added * ($rose - $fell)}] rose $rose fell $fell]
}

# Table row {cell load a_fj b_fj ned_pct eav_fj hand_fj} of the
# grounded load: 1 when a lies within the tolerance of the hand value,
# 0 when not.
proc egal::sensitivity::hand_check {row} {
    variable tolerance
    if {[llength $row] != 7} {
        error "table row is not cell load a_fj b_fj ned_pct eav_fj hand_fj: '$row'"
    }
    lassign $row cell load a b ned eav hand
    if {$load ne "ground"} {
        error "$cell: the hand check is for the ground load, not '$load'"
    }
    if {![egal::spice::is_number $a] || ![egal::spice::is_number $hand]} {
        error "$cell: a_fj '$a' or hand_fj '$hand' is not a number"
    }
    if {$hand <= 0} {
        error "$cell: hand value '$hand' is not positive"
    }
    return [expr {abs($a - $hand) <= $tolerance * $hand ? 1 : 0}]
}

#-----------------------------------------------------------------------
# Table
#-----------------------------------------------------------------------

# rows: {cell load a_fj b_fj ned_pct eav_fj hand_fj}, numbers
# unformatted, hand_fj '-' except for ground, a baseline row a cell
proc egal::sensitivity::table {rows} {
    variable process
    variable temperature
    variable vdd
    variable frequency
    variable ground_load
    variable added
    set lines [list \
        "# egal output-load sensitivities, written by char/sensitivity.tcl:\
         char/energy.tcl at $process, $temperature C, $vdd V, $frequency MHz,\
         $ground_load fF to ground on Y and Y_N, $added fF added from Y per load" \
        "# fit over every cycle: dE_i = c + a r_i + b r_(i-1), r = 1 when Y rose,\
         r_0 from the warm-up state" \
        "# a_fj in the period, b_fj carried into the next; ned_pct and eav_fj of the run" \
        "# hand_fj: work of PC on the added charge, for ground only"]
    lappend lines [format "# %-10s %-9s %8s %8s %8s %8s %8s" cell load a_fj b_fj ned_pct eav_fj hand_fj]
    foreach row $rows {
        lassign $row cell load a b ned eav hand
        if {$hand ne "-"} {
            set hand [decimal $hand 4]
        }
        lappend lines [format "%-12s %-9s %8s %8s %8s %8s %8s" $cell $load \
            [decimal $a 4] [decimal $b 4] [decimal $ned 3] [decimal $eav 4] $hand]
    }
    return [join $lines \n]\n
}

# written whole under a temporary name, then renamed
proc egal::sensitivity::write_table {path text} {
    file mkdir [file dirname [file normalize $path]]
    set temporary $path.partial
    set handle [open $temporary w]
    puts -nonewline $handle $text
    close $handle
    file rename -force $temporary $path
}

#-----------------------------------------------------------------------
# Analysis of one cell
#-----------------------------------------------------------------------

# folder: the cell's run folders; outputs: run name -> bench output.
# Returns baseline figures, table rows and the hand check's values.
proc egal::sensitivity::analyse {cell folder outputs} {
    variable loads
    variable added
    if {[catch {
        set baseline [read_energies [file join $folder baseline energies.txt]]
        set figures [bench_figures [dict get $outputs baseline]]
    } message]} {
        error "run $cell/baseline: $message"
    }
    set rows [list [list $cell baseline 0 0 [dict get $figures ned_pct] [dict get $figures eav_fj] -]]
    set check {}
    foreach load $loads {
        if {[catch {
            set run [read_energies [file join $folder $load energies.txt]]
            set run_figures [bench_figures [dict get $outputs $load]]
            set result [fit [samples $cell $baseline $run]]
        } message]} {
            error "run $cell/$load: $message"
        }
        set hand -
        if {$load eq "ground"} {
            set check [hand $baseline $added]
            set hand [dict get $check hand]
        }
        lappend rows [list $cell $load [dict get $result a] [dict get $result b] \
            [dict get $run_figures ned_pct] [dict get $run_figures eav_fj] $hand]
    }
    return [dict create figures $figures rows $rows check $check]
}

#-----------------------------------------------------------------------
# Command line
#-----------------------------------------------------------------------

proc egal::sensitivity::usage {} {
    error "usage: tclsh char/sensitivity.tcl ?-out FILE? ?-jobs N? CELL ..."
}

# dict of out, jobs and cells
proc egal::sensitivity::options {argv} {
    variable root
    set options [dict create out [file join $root build sensitivity sensitivity.txt] \
        jobs "" cells {}]
    while {[llength $argv]} {
        set argv [lassign $argv word]
        switch -- $word {
            -out - -jobs {
                if {![llength $argv]} {
                    usage
                }
                set argv [lassign $argv value]
                dict set options [string range $word 1 end] $value
            }
            default {
                if {[string index $word 0] eq "-"} {
                    usage
                }
                dict lappend options cells $word
            }
        }
    }
    if {![llength [dict get $options cells]]} {
        usage
    }
    set jobs [dict get $options jobs]
    if {$jobs eq ""} {
        dict set options jobs [egal::spice::cores]
    } elseif {![string is digit -strict $jobs] || $jobs < 1} {
        error "-jobs takes a positive count of runs, got '$jobs'"
    }
    foreach cell [dict get $options cells] {
        egal::cells::inputs $cell
    }
    if {[llength [lsort -unique [dict get $options cells]]] != [llength [dict get $options cells]]} {
        error "a cell is named twice"
    }
    return $options
}

proc egal::sensitivity::main {argv} {
    variable root
    variable here
    variable tolerance
    set options [options $argv]
    set cells [dict get $options cells]
    set out [dict get $options out]

    # Signoff's variables would move the bench to another corner than
    # the one that the table names.
    if {[info exists ::env(SIGNOFF_HEADER)]} {
        error "SIGNOFF_HEADER is set; the sensitivity runs keep to their own conditions"
    }
    set jobs [dict create]
    foreach cell $cells {
        set netlist [file join $root build extracted $cell.spice]
        if {![file isfile $netlist]} {
            error "$netlist is missing; run make extract"
        }
        foreach name [run_names] {
            set folder [file join $root build sensitivity $cell $name]
            file delete -force $folder
            dict set jobs $cell/$name [list [info nameofexecutable] \
                [file join $here energy.tcl] {*}[bench_arguments $cell $name $folder $netlist]]
        }
    }
    file delete -force $out

    set start [clock milliseconds]
    set outputs [egal::spice::run_parallel $jobs [dict get $options jobs]]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    puts [format "runs: %d, at most %d at a time, %.1f s" \
        [dict size $jobs] [dict get $options jobs] $seconds]

    set rows {}
    set misses {}
    set checks {}
    foreach cell $cells {
        set cell_outputs [dict create]
        foreach name [run_names] {
            dict set cell_outputs $name [dict get $outputs $cell/$name]
        }
        set result [analyse $cell [file join $root build sensitivity $cell] $cell_outputs]
        lappend rows {*}[dict get $result rows]
        set grounded [lsearch -inline -index 1 [dict get $result rows] ground]
        set check [dict get $result check]
        set pass [hand_check $grounded]
        lassign $grounded - - a
        lappend checks [format "hand %-10s a %s fJ, hand %s fJ, %+.1f %%, limit %.0f %%: %s" \
            $cell [decimal $a 4] [decimal [dict get $check hand] 4] \
            [expr {100.0 * ($a - [dict get $check hand]) / [dict get $check hand]}] \
            [expr {100 * $tolerance}] [expr {$pass ? "pass" : "FAIL"}]]
        if {!$pass} {
            lappend misses $cell
        }
    }

    set text [table $rows]
    puts -nonewline $text
    puts [join $checks \n]
    # the table is written only when every hand check passed
    if {[llength $misses]} {
        error "grounded a off the hand value by more than [expr {round(100 * $tolerance)}] %\
            for [join $misses {, }]; no table written"
    }
    write_table $out $text
    puts "table: $out"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {egal::sensitivity::main $argv} message]} {
        puts stderr "sensitivity.tcl: $message"
        exit 1
    }
}
