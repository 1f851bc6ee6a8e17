#=======================================================================
# sensitivity.test    load sensitivity fit, hand check and table
#=======================================================================

package require tcltest
namespace import tcltest::*

set root   [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root char sensitivity.tcl]
set cases  [file join $root tests cases sensitivity]
source $script

#-----------------------------------------------------------------------
# Helpers
#-----------------------------------------------------------------------

proc near {value expected {tolerance 1e-9}} {
    expr {abs($value - $expected) <= $tolerance * max(1.0, abs($expected))}
}

proc energies {name} {
    global cases
    egal::sensitivity::read_energies [file join $cases $name]
}

# fit of a perturbed case file against its baseline, as {a b c}
proc fitted {cell baseline perturbed} {
    set result [egal::sensitivity::fit \
        [egal::sensitivity::samples $cell [energies $baseline] [energies $perturbed]]]
    list [dict get $result a] [dict get $result b] [dict get $result c]
}

proc matches {values expected} {
    foreach value $values wanted $expected {
        if {![near $value $wanted]} {
            return "$values, expected $expected"
        }
    }
    return 1
}

# run the script; returns exit status and its output
proc run {args} {
    global script
    set status [catch {exec [info nameofexecutable] $script {*}$args 2>@1} output]
    list $status $output
}

#-----------------------------------------------------------------------
# Fit on hand-made energies
#-----------------------------------------------------------------------

# The case files add c + a r_i + b r_(i-1) to the baseline's energies of
# egal_and2, over the bench's 16 cycles.
test fit-1 {a and b of the same sign: a 0.25, b 0.125, c 0.0625} -body {
    matches [fitted egal_and2 and2_baseline.txt and2_same_signs.txt] {0.25 0.125 0.0625}
} -result 1

test fit-2 {a and b of opposite signs: a -0.347, b 0.292, c 0.004} -body {
    matches [fitted egal_and2 and2_baseline.txt and2_opposite_signs.txt] {-0.347 0.292 0.004}
} -result 1

test fit-3 {rows of the file in another cycle order give the same fit} -body {
    set straight [fitted egal_and2 and2_baseline.txt and2_opposite_signs.txt]
    set shuffled [fitted egal_and2 and2_baseline.txt and2_shuffled.txt]
    expr {$straight eq $shuffled}
} -result 1

test fit-4 {samples in reverse order give the same fit} -body {
    set samples [egal::sensitivity::samples egal_and2 \
        [energies and2_baseline.txt] [energies and2_opposite_signs.txt]]
    set forward [egal::sensitivity::fit $samples]
    set reverse [egal::sensitivity::fit [lreverse $samples]]
    list [near [dict get $forward a] [dict get $reverse a] 1e-12] \
        [near [dict get $forward b] [dict get $reverse b] 1e-12] \
        [near [dict get $forward c] [dict get $reverse c] 1e-12]
} -result {1 1 1}

# Three design points, two samples each: least squares fits their means,
# c = 0.1, a = 1.2 - 0.1, b = -0.3 - 0.1.
test fit-5 {residuals left: means of repeated points} -body {
    set result [egal::sensitivity::fit {
        {0.0 0 0} {0.2 0 0} {1.0 1 0} {1.4 1 0} {-0.2 0 1} {-0.4 0 1}
    }]
    matches [list [dict get $result a] [dict get $result b] [dict get $result c]] {1.1 -0.4 0.1}
} -result 1

test fit-6 {Y rising in every cycle cannot separate a from c} -body {
    egal::sensitivity::fit {{0.2 1 1} {0.2 1 1} {0.2 1 1} {0.2 1 1}}
} -returnCodes error -match glob -result {the cycles do not separate*}

test fit-7 {a sample of the wrong shape fails} -body {
    egal::sensitivity::fit {{0.2 1} {0.2 0 1}}
} -returnCodes error -match glob -result {sample is not*}

# egal_buf warmed up in state 1: r_0 = 1 comes from the from-state of
# cycle 1, and r_0 = 0 would move every fitted value.
test warm-1 {r_0 from the warm-up state} -body {
    lindex [egal::sensitivity::regressors egal_buf [energies buf_warm_perturbed.txt]] 0
} -result {1 1}

test warm-2 {fit with r_0 = 1: a 0.215, b 0.288, c -0.036} -body {
    matches [fitted egal_buf buf_warm_baseline.txt buf_warm_perturbed.txt] {0.215 0.288 -0.036}
} -result 1

#-----------------------------------------------------------------------
# Runs that do not match
#-----------------------------------------------------------------------

test match-1 {a perturbed run with fewer cycles fails} -body {
    egal::sensitivity::samples egal_and2 [energies and2_baseline.txt] \
        [lrange [energies and2_same_signs.txt] 0 end-1]
} -returnCodes error -result {baseline has 16 cycles, perturbed run 15}

test match-2 {a y_exp that differs between the runs fails} -body {
    set run [energies and2_same_signs.txt]
    lset run 5 [dict replace [lindex $run 5] y_exp 0.000]
    egal::sensitivity::samples egal_and2 [energies and2_baseline.txt] $run
} -returnCodes error -result {cycle 6: y_exp differs between baseline and perturbed run}

test match-3 {a y_exp against the cell's function fails} -body {
    set rows [energies and2_baseline.txt]
    lset rows 5 [dict replace [lindex $rows 5] y_exp 0.000]
    egal::sensitivity::regressors egal_and2 $rows
} -returnCodes error -match glob -result {cycle 6: y_exp 0.000 disagrees with egal_and2 of state 3}

test match-4 {a cycle that does not start where the last one ended fails} -body {
    set rows [energies and2_baseline.txt]
    lset rows 3 [dict replace [lindex $rows 3] from 1]
    egal::sensitivity::regressors egal_and2 $rows
} -returnCodes error -result {cycle 4 starts from state 1, cycle 3 ended in 0}

#-----------------------------------------------------------------------
# Reading energies.txt
#-----------------------------------------------------------------------

test read-1 {rows come sorted by cycle} -body {
    lmap row [energies and2_shuffled.txt] {dict get $row cycle}
} -result {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16}

test read-2 {a missing column fails} -body {
    energies missing_column.txt
} -returnCodes error -match glob -result {*missing_column.txt has no column y_work}

test read-3 {a garbled number fails} -body {
    energies garbled.txt
} -returnCodes error -match glob -result {*garbled.txt line 8: energy_fJ is not a number: '5.4x000'}

test read-4 {an empty file fails} -body {
    energies empty.txt
} -returnCodes error -match glob -result {*empty.txt is empty}

test read-5 {a short row fails} -body {
    energies short_row.txt
} -returnCodes error -match glob -result {*short_row.txt line 5 has 11 fields, the header 14}

test read-6 {a missing cycle fails} -body {
    energies cycle_gap.txt
} -returnCodes error -match glob -result {*cycle_gap.txt has no cycle 5 of 15}

test read-7 {a missing file fails} -body {
    energies no_such.txt
} -returnCodes error -match glob -result {*no_such.txt cannot be read}

#-----------------------------------------------------------------------
# Hand check
#-----------------------------------------------------------------------

# Y rose in cycles 1 and 4 of the case with a work of 0.152 V^2 on Y,
# and fell in 2 and 3 with -0.004: 1 fF (0.152 + 0.004) = 0.156 fJ.
test hand-1 {hand value from the work where Y rose less where it fell} -body {
    set hand [egal::sensitivity::hand [energies buf_warm_baseline.txt] 1]
    list [near [dict get $hand rose] 0.152] [near [dict get $hand fell] -0.004] \
        [near [dict get $hand hand] 0.156]
} -result {1 1 1}

test hand-2 {no cycle in which Y rose fails} -body {
    set rows [lmap row [energies and2_baseline.txt] {
        if {[dict get $row y_exp] > 0} continue
        set row
    }]
    egal::sensitivity::hand $rows 1
} -returnCodes error -match glob -result {no cycle in which Y rose*}

test check-1 {just inside 35 % above the hand value} -body {
    egal::sensitivity::hand_check {egal_xor2 ground 0.26998 0.001 4.45 5.1 0.2}
} -result 1

test check-2 {just past 35 % above the hand value} -body {
    egal::sensitivity::hand_check {egal_xor2 ground 0.27002 0.001 4.45 5.1 0.2}
} -result 0

test check-3 {just inside 35 % below the hand value} -body {
    egal::sensitivity::hand_check {egal_xor2 ground 0.13002 0.001 4.45 5.1 0.2}
} -result 1

test check-4 {just past 35 % below the hand value} -body {
    egal::sensitivity::hand_check {egal_xor2 ground 0.12998 0.001 4.45 5.1 0.2}
} -result 0

test check-5 {a swapped sense fails} -body {
    egal::sensitivity::hand_check {egal_xor2 ground -0.2 0.001 4.45 5.1 0.2}
} -result 0

test check-6 {a factor of 2 fails either way} -body {
    list [egal::sensitivity::hand_check {egal_xor2 ground 0.4 0.001 4.45 5.1 0.2}] \
        [egal::sensitivity::hand_check {egal_xor2 ground 0.1 0.001 4.45 5.1 0.2}]
} -result {0 0}

test check-7 {a row without a hand value is undecided} -body {
    egal::sensitivity::hand_check {egal_xor2 ground 0.2 0.001 4.45 5.1 -}
} -returnCodes error -match glob -result {*is not a number}

test check-8 {a zero hand value is undecided} -body {
    egal::sensitivity::hand_check {egal_xor2 ground 0.2 0.001 4.45 5.1 0.0}
} -returnCodes error -match glob -result {*is not positive}

test check-9 {only the ground row is checked} -body {
    egal::sensitivity::hand_check {egal_xor2 own -0.036 0.001 0.8 5.1 0.2}
} -returnCodes error -match glob -result {*not 'own'}

#-----------------------------------------------------------------------
# Bench output
#-----------------------------------------------------------------------

test figures-1 {figures read by name} -body {
    egal::sensitivity::bench_figures "eav_fj = 5.08705\nned_pct = 0.74029\nnsd_pct = 0.27970\noutput_errors = 0\n"
} -result {eav_fj 5.08705 ned_pct 0.74029 nsd_pct 0.27970 output_errors 0}

test figures-2 {a missing %NED fails} -body {
    egal::sensitivity::bench_figures "eav_fj = 5.08705\nnsd_pct = 0.27970\noutput_errors = 0\n"
} -returnCodes error -result {bench printed no ned_pct}

test figures-3 {output errors fail} -body {
    egal::sensitivity::bench_figures "eav_fj = 5.1\nned_pct = 0.7\nnsd_pct = 0.3\noutput_errors = 2\n"
} -returnCodes error -result {bench found 2 output errors}

test figures-4 {a value that is not a number fails} -body {
    egal::sensitivity::bench_figures "eav_fj = 5.1\nned_pct = nan\nnsd_pct = 0.3\noutput_errors = 0\n"
} -returnCodes error -result {bench printed ned_pct = 'nan', not a number}

#-----------------------------------------------------------------------
# Runs
#-----------------------------------------------------------------------

test runs-1 {loads of the grounded and the next-phase runs} -body {
    list [egal::sensitivity::bench_arguments egal_buf ground F N] \
        [egal::sensitivity::bench_arguments egal_buf next F N]
} -result [list \
    {egal_buf -process tt -temp 27 -vdd 1.2 -freq 10 -netlist N -dir F -load_y 11 -load_y_n 10 -pc_y {0 0 0 0} -pc_y_n {0 0 0 0} -cross 0} \
    {egal_buf -process tt -temp 27 -vdd 1.2 -freq 10 -netlist N -dir F -load_y 10 -load_y_n 10 -pc_y {0 1 0 0} -pc_y_n {0 0 0 0} -cross 0}]

test runs-2 {the four power-clocks in the bench's order} -body {
    lmap name {own next opposite previous} {
        lindex [egal::sensitivity::bench_arguments egal_buf $name F N] end-4
    }
} -result {{1 0 0 0} {0 1 0 0} {0 0 1 0} {0 0 0 1}}

#-----------------------------------------------------------------------
# Command line
#-----------------------------------------------------------------------

test options-1 {the job count defaults to the number of cores} -body {
    expr {[dict get [egal::sensitivity::options egal_buf] jobs] == [exec nproc]}
} -result 1

test options-2 {a job count that is not a count fails} -body {
    lmap value {0 -1 2.5 10s} {
        catch {egal::sensitivity::options [list -jobs $value egal_buf]}
    }
} -result {1 1 1 1}

test options-3 {an unknown cell fails before any run} -body {
    lassign [run -jobs 1 egal_nokit] status output
    list $status [lindex [split $output \n] 0]
} -result {1 {sensitivity.tcl: no function is known for cell 'egal_nokit'}}

test options-4 {no cell is a usage error} -body {
    lindex [run -jobs 1] 0
} -result 1

#-----------------------------------------------------------------------
# Table
#-----------------------------------------------------------------------

# made-up values of four cells, every load
proc sample_table {} {
    set rows {}
    foreach cell {egal_buf egal_and2 egal_or2 egal_xor2} {
        lappend rows [list $cell baseline 0 0 0.74029 5.08705 -]
        foreach load {ground own next opposite previous} a {0.197 -0.036 -0.347 -0.106 0.215} \
                b {0.00001 -0.00001 0.292 0.579 0.288} {
            lappend rows [list $cell $load $a $b 4.45 5.1 [expr {$load eq "ground" ? 0.156 : "-"}]]
        }
    }
    egal::sensitivity::table $rows
}

test table-1 {header names the generator and the run conditions} -body {
    set first [lindex [split [sample_table] \n] 0]
    list [string match "# *" $first] [string match *char/sensitivity.tcl* $first] \
        [string match "*tt, 27 C, 1.2 V, 10 MHz*" $first]
} -result {1 1 1}

test table-2 {rows read back by the pair report} -body {
    set path [file join [temporaryDirectory] sensitivity_table.txt]
    egal::sensitivity::write_table $path [sample_table]
    source [file join $root char pairs.tcl]
    set table [egal::pairs::read_sensitivity $path]
    set partial [file exists $path.partial]
    file delete $path
    list [lsort [dict keys $table]] [dict keys [dict get $table egal_or2]] \
        [dict get $table egal_xor2 next] [dict get $table egal_buf baseline] $partial
} -result {{egal_and2 egal_buf egal_or2 egal_xor2} {baseline ground own next opposite previous} {-0.3470 0.2920 5.1000} {0.0000 0.0000 5.0870} 0}

test table-3 {values rounded, never a negative zero} -body {
    set line [lsearch -inline [split [sample_table] \n] "egal_or2 *own*"]
    lrange $line 2 end
} -result {-0.0360 0.0000 4.450 5.1000 -}

test table-4 {column names stay in a comment} -body {
    lsearch -inline -all [split [sample_table] \n] "*cell*load*a_fj*b_fj*"
} -result {{# cell       load          a_fj     b_fj  ned_pct   eav_fj  hand_fj}}

cleanupTests
