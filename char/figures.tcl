#=======================================================================
# figures.tcl    energy statistics and output checks
#=======================================================================

namespace eval egal::figures {}

#-----------------------------------------------------------------------
# Energy statistics
#-----------------------------------------------------------------------

# Eav, %NED and %NSD of the cycle energies (population sigma). count is
# the number of transitions that the sequence must have measured. With
# signed set, a cycle may return more than it draws, as one can when its
# outputs couple to other power-clocks, but the mean must stay positive.
proc egal::figures::statistics {energies count {signed 0}} {
    if {[llength $energies] == 0} {
        error "no cycle energies"
    }
    if {[llength $energies] != $count} {
        error "[llength $energies] cycle energies, expected $count"
    }
    foreach energy $energies {
        if {![egal::spice::is_number $energy]} {
            error "cycle energy is not a number: '$energy'"
        }
        if {$energy <= 0 && !$signed} {
            error "cycle energy is not a positive finite number: '$energy'"
        }
    }

    set n [llength $energies]
    set sum 0.0
    foreach energy $energies {
        set sum [expr {$sum + $energy}]
    }
    set mean [expr {$sum / $n}]
    if {$mean <= 0} {
        error "mean cycle energy is not positive: $mean"
    }

    set squares 0.0
    foreach energy $energies {
        set squares [expr {$squares + ($energy - $mean) ** 2}]
    }
    set sigma [expr {sqrt($squares / $n)}]

    set largest [tcl::mathfunc::max {*}$energies]
    set smallest [tcl::mathfunc::min {*}$energies]
    return [dict create eav $mean max $largest min $smallest \
        ned [expr {100.0 * ($largest - $smallest) / $largest}] \
        nsd [expr {100.0 * $sigma / $mean}]]
}

#-----------------------------------------------------------------------
# Output samples
#-----------------------------------------------------------------------

# samples: {value expected} pairs in volts. A sample is out of place when
# it lies more than 10 % of VPC from its expected rail.
proc egal::figures::output_errors {samples level} {
    if {![string is double -strict $level] || $level <= 0} {
        error "power-clock level is not a positive number: '$level'"
    }
    set limit [expr {0.1 * $level}]
    set errors 0
    foreach sample $samples {
        if {[llength $sample] != 2} {
            error "output sample is not a value and an expected level: '$sample'"
        }
        lassign $sample value expected
        if {![string is double -strict $value] || ![string is double -strict $expected]} {
            error "output sample is not numeric: '$sample'"
        }
        if {abs($value - $expected) > $limit} {
            incr errors
        }
    }
    return $errors
}
