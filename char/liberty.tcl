#!/usr/bin/env tclsh
#=======================================================================
# liberty.tcl    characterise egal cells and write Liberty
#=======================================================================

namespace eval egal::liberty {
    variable here [file dirname [file normalize [info script]]]

    # name, process, temperature (C) and supply (V) of each library
    variable corners {
        tt {library egal_tt_1p20V_27C  process tt temp 27  vdd 1.2}
        ss {library egal_ss_1p08V_125C process ss temp 125 vdd 1.08}
    }

    # PC transition, 20 to 80 % (ns): 1.5, 15 and 150 ns are the ramps of
    # the 100, 10 and 1 MHz trapezoids
    variable slews  {0.1 0.5 1.5 5 15 50 150}
    # output load (pF)
    variable loads  {0.0005 0.002 0.005 0.01 0.02}
    # Every state runs at this point, and only the slowest over the full
    # tables. A deck here costs a twelfth of one at 0.1 ns, and in the
    # central cells' full tables the state slowest here was the slowest at
    # every point, to within 0.001 ps.
    variable point_slew 5
    variable point_load 0.005
    # PC transitions of the setup and hold tables (ns), and the load there
    variable constraint_slews {1.5 15 150}
    variable constraint_load  0.01
    # input edges (ns)
    variable edge   0.1
    # time steps per PC ramp, in the arc decks and the constraint decks
    variable steps  400
    variable constraint_steps 100
    # Least step of the arc decks (s). At a 0.1 ns transition ramp/400 is
    # 0.42 ps over an 11 ns run, and those decks took about half of each
    # cell's characterisation. A 2 ps step moved no table entry of the
    # five cells at tt or ss by more than 0.09 % or 0.1 ps.
    variable least_step 2e-12
}
source [file join $egal::liberty::here bench.tcl]

#-----------------------------------------------------------------------
# Corners and cells
#-----------------------------------------------------------------------

proc egal::liberty::corner {name} {
    variable corners
    if {![dict exists $corners $name]} {
        error "unknown corner '$name', expected one of [dict keys $corners]"
    }
    return [dict get $corners $name]
}

# legal input states as lists of {input value}, first input first
proc egal::liberty::states {cell} {
    set inputs [egal::cells::inputs $cell]
    set count [llength $inputs]
    set result {}
    for {set state 0} {$state < (1 << $count)} {incr state} {
        set values {}
        for {set k 0} {$k < $count} {incr k} {
            lappend values [lindex $inputs $k] [expr {($state >> ($count - 1 - $k)) & 1}]
        }
        lappend result [list $state $values [egal::cells::evaluate $cell $state]]
    }
    return $result
}

# port order of the cell's subcircuit in the extracted netlist
proc egal::liberty::ports {netlist cell} {
    set ports [egal::bench::ports $netlist $cell]
    egal::bench::connections $cell $ports
    return $ports
}

# instance line with each port on node PORT_suffix, the rails shared
proc egal::liberty::instance {name cell ports suffix shared} {
    set nodes {}
    foreach port $ports {
        if {$port eq "VSS"} {
            lappend nodes 0
        } elseif {$port in $shared} {
            lappend nodes [string tolower $port]
        } else {
            lappend nodes [string tolower $port]$suffix
        }
    }
    return "$name [join $nodes { }] $cell"
}

#-----------------------------------------------------------------------
# Waveforms
#-----------------------------------------------------------------------

# piecewise-linear source from {time value} pairs (s, V)
proc egal::liberty::pwl {name node points} {
    set text "$name $node 0 PWL("
    foreach {time value} $points {
        append text [format " %.6g %.6g" $time $value]
    }
    return "$text )"
}

# Times of one four-phase cycle (s) for a PC transition in ns: inputs
# legal from 1 ns, PC up from 2 ns, inputs null once PC has been at VPC
# for a while, PC down 2 ns later.
proc egal::liberty::timing {slew} {
    set ramp [expr {$slew / 0.6 * 1e-9}]
    set rise 2e-9
    set null [expr {$rise + $ramp + max(2e-9, 0.2 * $ramp)}]
    set fall [expr {$null + 2e-9}]
    set end  [expr {$fall + $ramp + max(5e-9, 0.5 * $ramp)}]
    return [dict create ramp $ramp rise $rise null $null fall $fall end $end \
                legal 1e-9 edge [expr {$egal::liberty::edge * 1e-9}]]
}

# PC with a corner at each 50 % point, where ngspice then takes short
# steps, so the delays are not limited by a step of up to 0.6 ns on the
# slow ramps
proc egal::liberty::pc_points {times vdd} {
    dict with times {}
    set half [expr {$ramp / 2.0}]
    return [list 0 0 $rise 0 [expr {$rise + $half}] [expr {$vdd / 2.0}] [expr {$rise + $ramp}] $vdd \
                 $fall $vdd [expr {$fall + $half}] [expr {$vdd / 2.0}] [expr {$fall + $ramp}] 0]
}

# a rail that rises at up and falls at down (s), or stays low
proc egal::liberty::rail_points {high vdd up down edge} {
    if {!$high} {
        return [list 0 0]
    }
    return [list 0 0 $up 0 [expr {$up + $edge}] $vdd $down $vdd [expr {$down + $edge}] 0]
}

proc egal::liberty::preamble {title header netlist} {
    return [list "* $title" ".include $header" ".include $netlist" ".options reltol=1e-4" ""]
}

proc egal::liberty::finish {lines} {
    lappend lines "echo bench done" "quit" ".endc" ".end"
    return [join $lines \n]\n
}

#-----------------------------------------------------------------------
# Arc deck
#-----------------------------------------------------------------------

# One state at one PC transition, one instance per load on the rising
# output, each with its own PC and VDD sources so that its energy can be
# told apart. The other output carries the smallest load, as a table of
# one output's load assumes.
proc egal::liberty::arc_deck {cell ports header netlist state slew vdd} {
    variable loads
    variable steps
    variable least_step
    lassign $state number values value
    set times [timing $slew]
    dict with times {}
    set high [expr {$value ? "y" : "y_n"}]
    set low  [expr {$value ? "y_n" : "y"}]

    set lines [preamble "arc deck: $cell state $number at $slew ns" $header $netlist]
    foreach {input bit} $values {
        set node [string tolower $input]
        lappend lines [pwl V$node $node [rail_points $bit $vdd $legal $null $edge]]
        lappend lines [pwl V${node}_n ${node}_n [rail_points [expr {!$bit}] $vdd $legal $null $edge]]
    }
    set k 0
    foreach load $loads {
        lappend lines [instance X$k $cell $ports $k [concat [egal::cells::inputs $cell] \
            [lmap input [egal::cells::inputs $cell] {string cat $input _N}]]]
        set side [lindex $loads 0]
        lappend lines "C$high$k $high$k 0 ${load}p" "C$low$k $low$k 0 ${side}p"
        lappend lines [pwl Vpc$k pc$k [pc_points $times $vdd]] "Vvdd$k vdd$k 0 $vdd"
        incr k
    }

    # Crossings are searched from PC's own edge, because the inputs' sharp
    # edges couple the outputs past 20 % of VPC on light loads.
    set step [expr {max($ramp / $steps, $least_step)}]
    lappend lines "" ".control" [format "tran %.6g %.6g 0 %.6g" $step $end $step]
    for {set k 0} {$k < [llength $loads]} {incr k} {
        set half [expr {$vdd / 2.0}]
        lappend lines \
            "let e$k = -(v(pc$k) * i(vpc$k) + v(vdd$k) * i(vvdd$k))" \
            [format "meas tran dr$k trig v(pc$k) val=%.6g td=%.9g rise=1 targ v($high$k) val=%.6g td=%.9g rise=1" \
                 $half $rise $half $rise] \
            [format "meas tran sr$k trig v($high$k) val=%.6g td=%.9g rise=1 targ v($high$k) val=%.6g td=%.9g rise=1" \
                 [expr {0.2 * $vdd}] $rise [expr {0.8 * $vdd}] $rise] \
            [format "meas tran df$k trig v(pc$k) val=%.6g td=%.9g fall=1 targ v($high$k) val=%.6g td=%.9g fall=1" \
                 $half $fall $half $fall] \
            [format "meas tran sf$k trig v($high$k) val=%.6g td=%.9g fall=1 targ v($high$k) val=%.6g td=%.9g fall=1" \
                 [expr {0.8 * $vdd}] $fall $half $fall] \
            [format "meas tran hi$k find v($high$k) at=%.9g" [expr {$null - 0.5e-9}]] \
            [format "meas tran lo$k find v($low$k) at=%.9g" [expr {$null - 0.5e-9}]] \
            [format "meas tran hn$k find v($high$k) at=%.9g" [expr {$fall - 0.2e-9}]] \
            [format "meas tran er$k integ e$k from=0 to=%.9g" $fall] \
            [format "meas tran ef$k integ e$k from=%.9g to=%.9g" $fall $end]
    }
    return [finish $lines]
}

# Figures of one arc deck for each load: delay and transition of the
# rising output at PC's rise and of its fall at PC's fall (ns), energy
# of the rise and of the fall (fJ). The output that fell stays above 20 %
# once PC is down, so its transition is twice the 80 to 50 % time. The
# rise energy runs from the start of idle, because the input rails couple
# to VDD, which gives back in idle the charge it lends when they fall in
# hold.
proc egal::liberty::arc_figures {text vdd} {
    variable loads
    set names {}
    for {set k 0} {$k < [llength $loads]} {incr k} {
        lappend names dr$k sr$k df$k sf$k hi$k lo$k hn$k er$k ef$k
    }
    set values [egal::spice::measures $text $names]
    set result {}
    for {set k 0} {$k < [llength $loads]} {incr k} {
        foreach {name limit} [list hi$k [expr {0.9 * $vdd}] hn$k [expr {0.9 * $vdd}]] {
            if {[dict get $values $name] < $limit} {
                error "the rising output reached only [dict get $values $name] V ($name)"
            }
        }
        if {[dict get $values lo$k] > 0.1 * $vdd} {
            error "the other output rose to [dict get $values lo$k] V"
        }
        lappend result [dict create \
            rise_delay      [expr {[dict get $values dr$k] * 1e9}] \
            rise_transition [expr {[dict get $values sr$k] * 1e9}] \
            fall_delay      [expr {[dict get $values df$k] * 1e9}] \
            fall_transition [expr {2.0 * [dict get $values sf$k] * 1e9}] \
            rise_energy     [expr {[dict get $values er$k] * 1e15}] \
            fall_energy     [expr {[dict get $values ef$k] * 1e15}]]
    }
    return $result
}

#-----------------------------------------------------------------------
# Leakage and capacitance decks
#-----------------------------------------------------------------------

# Power drawn from every source with PC held at VPC and the inputs legal,
# at the operating point with the outputs set to the state's values (pW).
# A transient would still be charging the internal nodes through the
# subthreshold tail long after the outputs have settled.
proc egal::liberty::leakage_deck {cell ports header netlist state vdd} {
    lassign $state number values value
    set lines [preamble "leakage deck: $cell state $number" $header $netlist]
    set sources {vpc vvdd}
    foreach {input bit} $values {
        set node [string tolower $input]
        lappend lines "V$node $node 0 [expr {$bit ? $vdd : 0}]" "V${node}_n ${node}_n 0 [expr {$bit ? 0 : $vdd}]"
        lappend sources v$node v${node}_n
    }
    lappend lines [instance X0 $cell $ports "" {}]
    lappend lines "Vpc pc 0 $vdd" "Vvdd vdd 0 $vdd"
    lappend lines [format ".nodeset v(y)=%.6g v(y_n)=%.6g" [expr {$value * $vdd}] [expr {(1 - $value) * $vdd}]]
    set terms [lmap source $sources {string cat "v([string range $source 1 end]) * i($source)"}]
    lappend lines "" ".control" "op" "let leak = -([join $terms { + }])" "print leak" \
        [format "let hi = v(%s)" [expr {$value ? "y" : "y_n"}]] "print hi"
    return [finish $lines]
}

# Charge drawn by one input rail as it rises with PC low, its partner low
# and the other pairs legal, or by PC as it rises with every pair legal
# and no output load (C).
proc egal::liberty::capacitance_deck {cell ports header netlist pin vdd} {
    set lines [preamble "capacitance deck: $cell pin $pin" $header $netlist]
    foreach input [egal::cells::inputs $cell] {
        set node [string tolower $input]
        set ramp [pwl VRAIL RAIL [list 0 0 2e-9 0 2.1e-9 $vdd]]
        if {$pin eq $input} {
            lappend lines [string map [list VRAIL V$node RAIL $node] $ramp] "V${node}_n ${node}_n 0 0"
        } elseif {$pin eq "${input}_N"} {
            lappend lines "V$node $node 0 0" [string map [list VRAIL V${node}_n RAIL ${node}_n] $ramp]
        } else {
            lappend lines "V$node $node 0 $vdd" "V${node}_n ${node}_n 0 0"
        }
    }
    lappend lines [instance X0 $cell $ports "" {}]
    if {$pin eq "PC"} {
        lappend lines [pwl Vpc pc [list 0 0 2e-9 0 2.1e-9 $vdd]]
    } else {
        lappend lines "Vpc pc 0 0"
    }
    lappend lines "Vvdd vdd 0 $vdd"
    set source V[string tolower $pin]
    lappend lines "" ".control" "tran 1p 10n 0 10p" \
        "meas tran charge integ i($source) from=1n to=10n"
    return [finish $lines]
}

#-----------------------------------------------------------------------
# Setup and hold
#-----------------------------------------------------------------------

# One cycle in which rail of input rises at arrival and falls at release
# (s from PC's 50 % point), every other rail as the state has it. Passes
# when the outputs are on their rails in mid-hold.
proc egal::liberty::constraint_deck {cell ports header netlist state input slew arrival release vdd} {
    variable constraint_load
    variable constraint_steps
    lassign $state number values value
    set times [timing $slew]
    dict with times {}
    set middle [expr {$rise + $ramp / 2.0}]
    set lines [preamble "constraint deck: $cell state $number, $input at $slew ns" $header $netlist]
    foreach {name bit} $values {
        set node [string tolower $name]
        if {$name eq $input} {
            lappend lines [pwl V$node $node [rail_points 1 $vdd \
                [expr {$middle + $arrival - $edge / 2}] [expr {$middle + $release - $edge / 2}] $edge]]
        } else {
            lappend lines [pwl V$node $node [rail_points $bit $vdd $legal $null $edge]]
        }
        lappend lines [pwl V${node}_n ${node}_n [rail_points [expr {!$bit}] $vdd $legal $null $edge]]
    }
    lappend lines [instance X0 $cell $ports "" {}]
    lappend lines "Cy y 0 ${constraint_load}p" "Cyn y_n 0 ${constraint_load}p"
    lappend lines [pwl Vpc pc [pc_points $times $vdd]] "Vvdd vdd 0 $vdd"
    set step [expr {$ramp / $constraint_steps}]
    set sample [expr {$fall - 0.2e-9}]
    lappend lines "" ".control" [format "tran %.6g %.6g 0 %.6g" $step [expr {$fall + 1e-9}] $step] \
        [format "meas tran y find v(y) at=%.9g" $sample] \
        [format "meas tran yn find v(y_n) at=%.9g" $sample]
    return [finish $lines]
}

# whether both outputs sit within 10 % of their rails
proc egal::liberty::correct {text value vdd} {
    set values [egal::spice::measures $text {y yn}]
    set expected [list [expr {$value * $vdd}] [expr {(1 - $value) * $vdd}]]
    foreach got [list [dict get $values y] [dict get $values yn]] want $expected {
        if {abs($got - $want) > 0.1 * $vdd} {
            return 0
        }
    }
    return 1
}

#-----------------------------------------------------------------------
# Slowest state
#-----------------------------------------------------------------------

proc egal::liberty::output {value} {
    return [expr {$value ? "Y" : "Y_N"}]
}

# states that raise an output
proc egal::liberty::raising {cell output} {
    set result {}
    foreach state [states $cell] {
        lassign $state number values value
        if {[output $value] eq $output} {
            lappend result $number
        }
    }
    return $result
}

# slowest state at the point
proc egal::liberty::slowest {point expected key} {
    variable loads
    variable point_load
    if {[llength $expected] == 0} {
        error "no state to pick from"
    }
    set column [lsearch -real $loads $point_load]
    foreach state [dict keys $point] {
        if {$state ni $expected} {
            error "state $state at the point does not raise this output"
        }
    }
    set best {}
    foreach state [lsort -integer $expected] {
        if {![dict exists $point $state]} {
            error "state $state is missing at the point"
        }
        set figures [dict get $point $state]
        if {[llength $figures] != [llength $loads] || ![dict exists [lindex $figures $column] $key]} {
            error "state $state has no $key at the point"
        }
        set value [dict get [lindex $figures $column] $key]
        if {![egal::spice::is_number $value]} {
            error "state $state has $key '$value' at the point"
        }
        if {$best eq "" || $value > $largest} {
            set best $state
            set largest $value
        }
    }
    return $best
}

# recorded slowest states
proc egal::liberty::check_slowest {figures output} {
    variable slews
    set cell [dict get $figures cell]
    set point [dict get $figures point slew]
    set arcs [dict get $figures arcs $output]
    set recorded [dict get $figures slowest $output]
    foreach edge {rise fall} {
        set found [slowest [dict get $arcs $point] [raising $cell $output] ${edge}_delay]
        if {$found != [dict get $recorded $edge]} {
            error "$cell $output: the slowest $edge at the point is state $found, the figures name [dict get $recorded $edge]"
        }
    }
    set picked [lsort -unique -integer [dict values $recorded]]
    foreach slew $slews {
        if {$slew == $point} {
            continue
        }
        set held [lsort -integer [dict keys [dict get $arcs $slew]]]
        if {$held ne $picked} {
            error "$cell $output at $slew ns holds states {$held}, not the slowest {$picked}"
        }
    }
}

#-----------------------------------------------------------------------
# Measuring one cell
#-----------------------------------------------------------------------

# every figure of one cell at one corner, as a dict
proc egal::liberty::measure {cell corner netlist folder} {
    variable slews
    variable loads
    variable constraint_slews
    variable point_slew
    variable point_load
    if {$point_slew ni $slews || $point_load ni $loads} {
        error "point $point_slew ns, $point_load pF is not in the indexes"
    }
    set settings [corner $corner]
    set vdd [dict get $settings vdd]
    file mkdir $folder
    set header [egal::spice::header [dict get $settings process] [dict get $settings temp] $vdd $folder]
    set netlist [file normalize $netlist]
    set ports [ports $netlist $cell]
    set states [states $cell]
    set result [dict create cell $cell corner $corner vdd $vdd]

    # arcs: every state at the point
    foreach state $states {
        lassign $state number values value
        set deck [arc_deck $cell $ports $header $netlist $state $point_slew $vdd]
        set text [run $folder arc_${number}_$point_slew $deck]
        dict set result arcs [output $value] $point_slew $number [arc_figures $text $vdd]
    }
    dict set result point [dict create slew $point_slew load $point_load]

    # Full tables of the slowest rise and of the slowest fall, picked apart
    # because in egal_or2 they come from different states.
    foreach output {Y Y_N} {
        set raised [raising $cell $output]
        if {[llength $raised] == 0} {
            error "no state of $cell raises $output"
        }
        set point [dict get $result arcs $output $point_slew]
        set rise [slowest $point $raised rise_delay]
        set fall [slowest $point $raised fall_delay]
        dict set result slowest $output [dict create rise $rise fall $fall]
        foreach number [lsort -unique -integer [list $rise $fall]] {
            foreach slew $slews {
                if {$slew == $point_slew} {
                    continue
                }
                set deck [arc_deck $cell $ports $header $netlist [lindex $states $number] $slew $vdd]
                set text [run $folder arc_${number}_$slew $deck]
                dict set result arcs $output $slew $number [arc_figures $text $vdd]
            }
        }
    }

    # leakage in every state with PC held high
    foreach state $states {
        lassign $state number values value
        set text [run $folder leakage_$number [leakage_deck $cell $ports $header $netlist $state $vdd]]
        set found [egal::spice::measures $text {leak hi}]
        if {[dict get $found hi] < 0.9 * $vdd} {
            error "$cell state $number did not evaluate in the leakage run"
        }
        dict set result leakage $number [expr {[dict get $found leak] * 1e12}]
    }

    # pin capacitance by charge over swing (pF)
    set pins PC
    foreach input [egal::cells::inputs $cell] {
        lappend pins $input ${input}_N
    }
    foreach pin $pins {
        set text [run $folder capacitance_$pin [capacitance_deck $cell $ports $header $netlist $pin $vdd]]
        set charge [dict get [egal::spice::measures $text charge] charge]
        dict set result capacitance $pin [expr {-$charge / $vdd * 1e12}]
    }

    # Setup and hold of each true rail are the protocol's: legal when PC
    # starts to rise and held until PC reaches VPC, half a full ramp on
    # either side of PC's 50 % point. A run at each limit must give the
    # right outputs. Earlier limits pass in these runs too, but only by
    # the latch resolving a head start of millivolts, which mismatch,
    # not simulated here, would undo.
    foreach input [egal::cells::inputs $cell] {
        foreach slew $constraint_slews {
            set times [timing $slew]
            set half [expr {[dict get $times ramp] / 2.0}]
            set late [expr {[dict get $times null] - [dict get $times rise] - $half}]
            foreach state $states {
                lassign $state number values value
                if {![dict get $values $input]} {
                    continue
                }
                set base [list $cell $ports $header $netlist $state $input $slew]
                if {![trial $folder setup_${input}_${number}_$slew $base $vdd $value arrival $late [expr {-$half}]]} {
                    error "$cell state $number fails with $input legal only as PC starts to rise at $slew ns"
                }
                if {![trial $folder hold_${input}_${number}_$slew $base $vdd $value release $late $half]} {
                    error "$cell state $number fails with $input null as PC reaches VPC at $slew ns"
                }
            }
            dict set result setup $input $slew [expr {$half * 1e9}]
            dict set result hold $input $slew [expr {$half * 1e9}]
        }
    }
    return $result
}

# One constraint run: the rail arrives at time (setup) or is released at
# time (hold), the other end at its protocol time.
proc egal::liberty::trial {folder name base vdd value which other time} {
    lassign $base cell ports header netlist state input slew
    if {$which eq "arrival"} {
        set arrival $time
        set release $other
    } else {
        set times [timing $slew]
        set arrival [expr {-([dict get $times rise] + [dict get $times ramp] / 2.0) + [dict get $times legal]}]
        set release $time
    }
    set deck [constraint_deck $cell $ports $header $netlist $state $input $slew $arrival $release $vdd]
    return [correct [run $folder $name $deck] $value $vdd]
}

proc egal::liberty::run {folder name deck} {
    set path [file join $folder $name.sp]
    set handle [open $path w]
    puts -nonewline $handle $deck
    close $handle
    return [egal::spice::run $path $folder]
}

#-----------------------------------------------------------------------
# Liberty
#-----------------------------------------------------------------------

proc egal::liberty::numbers {values {format %.5g}} {
    return [join [lmap value $values {format $format $value}] ", "]
}

# figure of each state run
proc egal::liberty::column {arcs slew states index key} {
    return [lmap state $states {dict get [lindex [dict get $arcs $slew $state] $index] $key}]
}

proc egal::liberty::mean {values} {
    return [expr {[tcl::mathfunc::double [::tcl::mathop::+ {*}$values]] / [llength $values]}]
}

# Away from the point only the slowest states are run, so their mean
# energy is scaled by the mean of every state over theirs at the point.
proc egal::liberty::table {figures output key {pick max}} {
    variable slews
    variable loads
    if {$pick ni {max mean}} {
        error "unknown pick '$pick'"
    }
    set arcs [dict get $figures arcs $output]
    set point [dict get $figures point slew]
    set rows {}
    foreach slew $slews {
        set states [dict keys [dict get $arcs $slew]]
        if {[llength $states] == 0} {
            error "no state of [dict get $figures cell] raises $output"
        }
        foreach state $states {
            if {![dict exists $arcs $point $state]} {
                error "state $state of [dict get $figures cell] at $slew ns is not at the point"
            }
        }
        set row {}
        for {set k 0} {$k < [llength $loads]} {incr k} {
            set values [column $arcs $slew $states $k $key]
            if {$pick eq "max"} {
                lappend row [tcl::mathfunc::max {*}$values]
                continue
            }
            set every [mean [column $arcs $point [dict keys [dict get $arcs $point]] $k $key]]
            set run [mean [column $arcs $point $states $k $key]]
            if {$run == 0} {
                error "$key of [dict get $figures cell] $output is zero at the point"
            }
            lappend row [expr {[mean $values] * $every / $run}]
        }
        lappend rows $row
    }
    return $rows
}

proc egal::liberty::values {indent rows {scale 1}} {
    set lines {}
    foreach row $rows {
        lappend lines "$indent  \"[numbers [lmap value $row {expr {$value * $scale}}]]\""
    }
    return "$indent values ( \\\n[join $lines ", \\\n"] \\\n$indent );"
}

# Liberty text of one corner from the figures of every cell
proc egal::liberty::library {corner cells} {
    variable slews
    variable loads
    variable constraint_slews
    set settings [corner $corner]
    dict with settings {}
    set lines {}
    lappend lines "/* Generated by char/liberty.tcl from ngspice runs on the netlists that" \
        "   signoff extract writes; do not edit. */" "" "library ($library) \{"
    foreach {key value} [list \
        delay_model table_lookup \
        capacitive_load_unit "(1,pf)" \
        current_unit "\"1uA\"" \
        leakage_power_unit "\"1pW\"" \
        pulling_resistance_unit "\"1kohm\"" \
        time_unit "\"1ns\"" \
        voltage_unit "\"1V\"" \
        default_cell_leakage_power 0 \
        default_fanout_load 1 \
        default_inout_pin_cap 0.006 \
        default_input_pin_cap 0.006 \
        default_leakage_power_density 0 \
        default_max_transition 150 \
        default_output_pin_cap 0 \
        input_threshold_pct_fall 50 \
        input_threshold_pct_rise 50 \
        nom_process 1 \
        nom_temperature $temp \
        nom_voltage $vdd \
        output_threshold_pct_fall 50 \
        output_threshold_pct_rise 50 \
        slew_derate_from_library 1 \
        slew_lower_threshold_pct_fall 20 \
        slew_lower_threshold_pct_rise 20 \
        slew_upper_threshold_pct_fall 80 \
        slew_upper_threshold_pct_rise 80] {
        if {$key eq "capacitive_load_unit"} {
            lappend lines "  capacitive_load_unit (1,pf);"
        } else {
            lappend lines "  $key : $value;"
        }
    }
    lappend lines "  operating_conditions ($library) \{" "    process : 1;" \
        "    temperature : $temp;" "    voltage : $vdd;" "  \}" \
        "  default_operating_conditions : $library;"
    lappend lines "  lu_table_template (egal_delay) \{" \
        "    variable_1 : input_net_transition;" \
        "    variable_2 : total_output_net_capacitance;" \
        "    index_1 (\"[numbers $slews]\");" \
        "    index_2 (\"[numbers $loads]\");" "  \}"
    lappend lines "  power_lut_template (egal_energy) \{" \
        "    variable_1 : input_transition_time;" \
        "    variable_2 : total_output_net_capacitance;" \
        "    index_1 (\"[numbers $slews]\");" \
        "    index_2 (\"[numbers $loads]\");" "  \}"
    lappend lines "  lu_table_template (egal_constraint) \{" \
        "    variable_1 : related_pin_transition;" \
        "    index_1 (\"[numbers $constraint_slews]\");" "  \}"
    foreach figures $cells {
        lappend lines {*}[cell_text $figures]
    }
    lappend lines "\}"
    return [join $lines \n]\n
}

# Liberty lines of one cell. The latch holds the function while PC is
# low; Y and Y_N follow PC with the stored value.
proc egal::liberty::cell_text {figures} {
    variable constraint_slews
    set cell [dict get $figures cell]
    set inputs [egal::cells::inputs $cell]
    set lines [list "  cell ($cell) \{" "    area : [format %.3f [dict get $figures area]];"]

    # leakage in every legal state, PC high
    set total 0.0
    set count 0
    foreach state [states $cell] {
        lassign $state number values value
        set terms PC
        foreach {input bit} $values {
            lappend terms [expr {$bit ? "$input&!${input}_N" : "!$input&${input}_N"}]
        }
        set power [dict get $figures leakage $number]
        set total [expr {$total + $power}]
        incr count
        lappend lines "    leakage_power () \{" "      value : [format %.5g $power];" \
            "      when : \"[join $terms &]\";" "    \}"
    }
    set lines [linsert $lines 2 "    cell_leakage_power : [format %.5g [expr {$total / $count}]];"]

    set function [function $cell]
    lappend lines "    latch (IQ, IQN) \{" "      enable : \"!PC\";" "      data_in : \"$function\";" "    \}"

    # power-clock
    lappend lines "    pin (PC) \{" "      direction : input;" "      clock : true;" \
        "      capacitance : [format %.5g [dict get $figures capacitance PC]];" \
        "      max_transition : 150;" "    \}"

    # inputs, with setup and hold of the true rail against PC's rise
    foreach input $inputs {
        foreach rail [list $input ${input}_N] {
            lappend lines "    pin ($rail) \{" "      direction : input;" \
                "      capacitance : [format %.5g [dict get $figures capacitance $rail]];"
            if {$rail eq $input} {
                foreach {kind edge} {setup rise hold fall} {
                    set row [lmap slew $constraint_slews {dict get $figures $kind $input $slew}]
                    lappend lines "      timing () \{" "        related_pin : \"PC\";" \
                        "        timing_type : ${kind}_rising;" \
                        "        ${edge}_constraint (egal_constraint) \{" \
                        "          values (\"[numbers $row]\");" "        \}" "      \}"
                }
            }
            lappend lines "    \}"
        }
    }

    # outputs: arcs from PC, energy drawn from PC and VDD over each edge
    foreach output {Y Y_N} state {IQ IQN} {
        check_slowest $figures $output
        lappend lines "    pin ($output) \{" "      direction : output;" \
            "      function : \"PC&$state\";" "      timing () \{" \
            "        related_pin : \"PC\";" "        timing_sense : positive_unate;" \
            "        timing_type : combinational;"
        foreach {group key} {cell_rise rise_delay rise_transition rise_transition
                             cell_fall fall_delay fall_transition fall_transition} {
            lappend lines "        $group (egal_delay) \{" \
                [values "        " [table $figures $output $key]] "        \}"
        }
        lappend lines "      \}" "      internal_power () \{" "        related_pin : \"PC\";"
        foreach {group key} {rise_power rise_energy fall_power fall_energy} {
            lappend lines "        $group (egal_energy) \{" \
                [values "        " [table $figures $output $key mean] 1e-3] "        \}"
        }
        lappend lines "      \}" "    \}"
    }
    lappend lines "  \}"
    return $lines
}

# Liberty expression of a cell's function over its true inputs
proc egal::liberty::function {cell} {
    set inputs [egal::cells::inputs $cell]
    set terms {}
    foreach state [states $cell] {
        lassign $state number values value
        if {!$value} {
            continue
        }
        set factors {}
        foreach {input bit} $values {
            lappend factors [expr {$bit ? $input : "!$input"}]
        }
        lappend terms "([join $factors &])"
    }
    if {[llength $terms] == 0} {
        return 0
    }
    return [join $terms |]
}

#-----------------------------------------------------------------------
# Command line
#-----------------------------------------------------------------------

# figures file of a cell at a corner: a Tcl dict
proc egal::liberty::save {path figures} {
    file mkdir [file dirname $path]
    set handle [open $path.partial w]
    puts $handle $figures
    close $handle
    file rename -force $path.partial $path
}

proc egal::liberty::load {path} {
    if {![file isfile $path]} {
        error "figures file '$path' not found"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {[catch {dict size $text}]} {
        error "figures file '$path' is garbled"
    }
    foreach key {cell corner arcs point slowest} {
        if {![dict exists $text $key]} {
            error "figures file '$path' is garbled"
        }
    }
    return $text
}

# cell area from its LEF (um2)
proc egal::liberty::area {lef} {
    if {![file isfile $lef]} {
        error "LEF '$lef' not found"
    }
    set handle [open $lef]
    set text [read $handle]
    close $handle
    if {![regexp {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} $text -> width height]} {
        error "LEF '$lef' has no SIZE"
    }
    return [expr {$width * $height}]
}

proc egal::liberty::main {argv} {
    set root [file dirname $egal::liberty::here]
    switch -- [lindex $argv 0] {
        measure {
            if {[llength $argv] != 4} {
                error "usage: liberty.tcl measure CELL CORNER FIGURES"
            }
            lassign $argv - cell corner path
            corner $corner
            set netlist [file join $root build extracted $cell.spice]
            set folder [file join $root build char $corner $cell]
            set figures [measure $cell $corner $netlist $folder]
            dict set figures area [area [file join $root lef $cell.lef]]
            save $path $figures
        }
        write {
            if {[llength $argv] < 4} {
                error "usage: liberty.tcl write CORNER LIBERTY FIGURES..."
            }
            lassign $argv - corner path
            set cells {}
            foreach file [lrange $argv 3 end] {
                set figures [load $file]
                if {[dict get $figures corner] ne $corner} {
                    error "'$file' holds corner [dict get $figures corner], not $corner"
                }
                lappend cells $figures
            }
            file mkdir [file dirname $path]
            set handle [open $path.partial w]
            puts -nonewline $handle [library $corner $cells]
            close $handle
            file rename -force $path.partial $path
        }
        default {
            error "usage: liberty.tcl measure CELL CORNER FIGURES | write CORNER LIBERTY FIGURES..."
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {egal::liberty::main $argv} message]} {
        puts stderr "liberty.tcl: $message"
        exit 1
    }
}
