#=======================================================================
# stimulus.tcl    four-phase sources and input-state sequences
#=======================================================================

namespace eval egal::stimulus {}

#-----------------------------------------------------------------------
# State sequences
#-----------------------------------------------------------------------

# de Bruijn sequence B(k, n) over the symbols 0 .. k-1 (cyclic form)
proc egal::stimulus::debruijn {k n} {
    if {$k < 1 || $n < 1} {
        error "de Bruijn sequence needs k >= 1 and n >= 1"
    }
    set a [lrepeat [expr {$k * $n}] 0]
    set sequence {}
    egal::stimulus::Extend 1 1 $k $n a sequence
    return $sequence
}

proc egal::stimulus::Extend {t p k n aName sequenceName} {
    upvar 1 $aName a $sequenceName sequence
    if {$t > $n} {
        if {$n % $p == 0} {
            lappend sequence {*}[lrange $a 1 $p]
        }
        return
    }
    lset a $t [lindex $a [expr {$t - $p}]]
    Extend [expr {$t + 1}] $p $k $n a sequence
    for {set j [expr {[lindex $a [expr {$t - $p}]] + 1}]} {$j < $k} {incr j} {
        lset a $t $j
        Extend [expr {$t + 1}] $t $k $n a sequence
    }
}

# Input states of every cycle: a warm-up state, then the de Bruijn
# sequence of order 2 closed on itself, so that cycle i (i >= 1) is the
# transition from state i-1 to state i and every ordered pair occurs once.
proc egal::stimulus::states {inputs} {
    set count [expr {1 << $inputs}]
    set cyclic [debruijn $count 2]
    return [list {*}$cyclic [lindex $cyclic 0]]
}

# ordered pairs of consecutive states
proc egal::stimulus::transitions {states} {
    set pairs {}
    for {set i 1} {$i < [llength $states]} {incr i} {
        lappend pairs [list [lindex $states [expr {$i - 1}]] [lindex $states $i]]
    }
    return $pairs
}

# value of input k (0 = first, the most significant bit) in a state
proc egal::stimulus::bit {state inputs k} {
    return [expr {($state >> ($inputs - 1 - $k)) & 1}]
}

#-----------------------------------------------------------------------
# Sources
#-----------------------------------------------------------------------

# Both rails of every input over a state sequence, nodes in lower case
# after prefix. lead moves the rails that many quarter periods earlier.
proc egal::stimulus::inputs {inputs states period level {prefix ""} {lead 0}} {
    set count [llength $inputs]
    set lines {}
    for {set k 0} {$k < $count} {incr k} {
        set node $prefix[string tolower [lindex $inputs $k]]
        set values {}
        set complement {}
        foreach state $states {
            set value [bit $state $count $k]
            lappend values $value
            lappend complement [expr {!$value}]
        }
        lappend lines [rail V$node $node $values $period $level $lead] \
            [rail V${node}_n ${node}_n $complement $period $level $lead]
    }
    return $lines
}

# Power-clock: idle, evaluate, hold and recover, each a quarter period.
# lag counts quarter periods behind the cell's own phase; a phase that
# lags by three rises in the first quarter, ahead of the cell's own.
proc egal::stimulus::power_clock {name node period level {lag 0}} {
    if {$lag ni {0 1 2 3}} {
        error "power-clock lag must be 0 to 3 quarter periods, got '$lag'"
    }
    set quarter [expr {$period / 4.0}]
    set delay [expr {(($lag + 1) % 4) * $quarter}]
    return [format "%s %s 0 PULSE(0 %s %.6g %.6g %.6g %.6g %.6g)" \
        $name $node $level $delay $quarter $quarter $quarter $period]
}

# One input rail shaped as the previous phase's output: it rises through
# this cell's idle when its value is 1 and falls to null in hold. A rail
# that leads by a quarter starts its first cycle already risen.
proc egal::stimulus::rail {name node values period level {lead 0}} {
    if {$lead ni {0 1}} {
        error "rail lead must be 0 or 1 quarter period, got '$lead'"
    }
    set quarter [expr {$period / 4.0}]
    set points {}
    set i 0
    foreach value $values {
        set start [expr {$i * $period - $lead * $quarter}]
        set high [expr {$value ? $level : 0}]
        foreach time [list $start [expr {$start + $quarter}] [expr {$start + 2 * $quarter}] \
                          [expr {$start + 3 * $quarter}]] level_at [list 0 $high $high 0] {
            if {$time >= 0} {
                lappend points [format "%.6g %s" $time $level_at]
            }
        }
        incr i
    }
    lappend points [format "%.6g 0" [expr {$i * $period}]]
    return "$name $node 0 PWL([join $points { }])"
}

# single-rail input switched at each period's start, as a kit cell's
proc egal::stimulus::switched {name node values period level edge} {
    set points [list "0 [expr {[lindex $values 0] ? $level : 0}]"]
    for {set n 1} {$n < [llength $values]} {incr n} {
        set before [expr {[lindex $values [expr {$n - 1}]] ? $level : 0}]
        set after [expr {[lindex $values $n] ? $level : 0}]
        set start [expr {$n * $period}]
        lappend points [format "%.9g %s" $start $before] [format "%.9g %s" [expr {$start + $edge}] $after]
    }
    return "$name $node 0 PWL([join $points { }])"
}
