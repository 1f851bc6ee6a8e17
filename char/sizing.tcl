#!/usr/bin/env tclsh
#=======================================================================
# sizing.tcl    evaluation widths from discharge and static flip
#=======================================================================

namespace eval egal::sizing {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]

    # width search in um
    variable first       0.30
    variable step        0.01
    variable steps       150
    variable floor       0.10
    variable halvings    6

    # discharge bound
    variable load        10e-15
    variable frequency   100e6
    variable limit       0.05
    variable slices      400
    variable discharge   ss
    variable cycles      24
    variable driver      egal_buf
    variable driver_netlist ""

    # static flip
    variable settle      10e-9
    variable edge        0.1e-9
    variable delay       20e-9

    # process, temperature in C, VPC in V
    variable corners {
        tt {27   1.2}
        ss {125  1.08}
        ff {-40  1.32}
        sf {125  1.2}
        fs {-40  1.2}
    }

    # schematic that stands for each depth, and the depth of every cell
    variable references {1 egal_buf 2 egal_and2}
    variable depths {
        egal_buf    1
        egal_and2   2
        egal_or2    2
        egal_xor2   2
        egal_nand3  3
    }

    # own-schematic cells, quoted widths
    variable own     {egal_nand3}
    variable quoted  {0.70 0.80 0.90}
}
source [file join $egal::sizing::here bench.tcl]

# The start-up file finds the kit's devices through PDK_ROOT too.
if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
    set ::env(PDK_ROOT) /opt/pdk
}

#-----------------------------------------------------------------------
# Searches
#-----------------------------------------------------------------------

# width of grid step k in um, counted in whole nanometres
proc egal::sizing::grid {first step k} {
    return [expr {(round($first * 1000) + $k * round($step * 1000)) / 1000.0}]
}

# First grid width that passes test, at most count steps above first.
# The prefix ahead gets each batch of widths before they are tested, so
# that they can be simulated in parallel.
proc egal::sizing::search {test first step count {ahead {}} {batch 1}} {
    for {set k 0} {$k <= $count} {incr k} {
        if {[llength $ahead] && $k % $batch == 0} {
            set last [expr {min($k + $batch - 1, $count)}]
            set widths {}
            for {set j $k} {$j <= $last} {incr j} {
                lappend widths [grid $first $step $j]
            }
            {*}$ahead $widths
        }
        set width [grid $first $step $k]
        if {[{*}$test $width]} {
            return $width
        }
    }
    error [format "no width from %.2f to %.2f um meets the bounds" \
        $first [grid $first $step $count]]
}

# Smallest passing width between low and high, where high must pass.
# Returns the width and 1 when low itself passes, so that the result is
# only an upper limit of the true width.
proc egal::sizing::bisect {test low high count} {
    if {[{*}$test $low]} {
        return [list [expr {double($low)}] 1]
    }
    for {set i 0} {$i < $count} {incr i} {
        set middle [expr {($low + $high) / 2.0}]
        if {[{*}$test $middle]} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return [list $high 0]
}

#-----------------------------------------------------------------------
# Bounds
#-----------------------------------------------------------------------

# previously high output at the end of idle, in V
proc egal::sizing::discharged {residual level} {
    variable limit
    return [expr {$residual < $limit * $level}]
}

# outputs a fixed time after a static input change, in V
proc egal::sizing::flipped {high low level} {
    return [expr {$high > 0.9 * $level && $low < 0.1 * $level}]
}

#-----------------------------------------------------------------------
# Schematics
#-----------------------------------------------------------------------

# width of an XM device line in um, or an error
proc egal::sizing::device_width {line} {
    set name [lindex $line 0]
    if {[llength [regexp -all -inline -nocase {\mw\s*=} $line]] != 1} {
        error "device $name has no single w="
    }
    regexp -nocase {\mw\s*=\s*(\S+)} $line -> value
    if {[catch {egal::spice::number $value} metres] || $metres <= 0} {
        error "device $name has width '$value', not a positive number"
    }
    return [expr {$metres * 1e6}]
}

# A device gated by VSS only balances leakage, so it keeps its drawn
# width and is not sized.
proc egal::sizing::always_off {line} {
    return [string equal -nocase [lindex $line 2] VSS]
}

# evaluation devices of a cell as name -> width in um
proc egal::sizing::evaluation_widths {path cell} {
    if {[catch {egal::spice::subcircuit [egal::spice::read_netlist $path] $cell} lines]} {
        error "schematic '$path': $lines"
    }
    set widths [dict create]
    set devices 0
    foreach line $lines {
        if {[regexp -nocase {^\s*xm\S*} $line]} {
            set width [device_width $line]
            incr devices
            if {![always_off $line]} {
                dict set widths [lindex $line 0] $width
            }
        }
    }
    if {$devices == 0} {
        error "schematic '$path' has no XM device"
    }
    if {[dict size $widths] == 0} {
        error "schematic '$path' has only always-off XM devices"
    }
    return $widths
}

# ports of a subcircuit from its .subckt line
proc egal::sizing::ports {lines} {
    regexp -nocase {^\s*\.subckt\s+\S+\s*(.*)$} [lindex $lines 0] -> rest
    return $rest
}

# subcircuit renamed and resized
proc egal::sizing::resize {text cell width name} {
    set lines [egal::spice::subcircuit $text $cell]
    set count 0
    set result {}
    foreach line $lines {
        if {[regexp -nocase {^\s*\.subckt\s+\S+(.*)$} $line -> ports]} {
            set line ".subckt $name$ports"
        } elseif {[regexp -nocase {^\s*xm\S*} $line]} {
            device_width $line
            if {![always_off $line]} {
                if {$width ne "drawn"} {
                    regsub -nocase {\mw\s*=\s*\S+} $line [format "w=%.4fu" $width] line
                }
                incr count
            }
        }
        lappend result $line
    }
    if {$count == 0} {
        error "subcircuit '$cell' has no XM evaluation device"
    }
    return [join $result \n]
}

# width tag for run names
proc egal::sizing::tag {width} {
    if {$width eq "drawn"} {
        return drawn
    }
    return [format w%.4f $width]
}

#-----------------------------------------------------------------------
# Networks
#-----------------------------------------------------------------------

# latch of a schematic
proc egal::sizing::latch {path cell} {
    if {[catch {egal::spice::subcircuit [egal::spice::read_netlist $path] $cell} lines]} {
        error "schematic '$path': $lines"
    }
    set found {}
    foreach name {XP1 XP2 XN1 XN2} {
        set line [lsearch -inline -nocase -regexp $lines "^\\s*$name\\s"]
        if {$line eq ""} {
            error "schematic '$path' has no latch device $name"
        }
        device_width $line
        lappend found [string trim $line]
    }
    return $found
}

# Stand-in for a depth without a cell: a series stack to o and its
# parallel complement to o_n, in D_PC and again in D_GND, with the latch
# of the library's schematics.
proc egal::sizing::stack {depth width name latch} {
    set ports [list Y Y_N]
    for {set i 1} {$i <= $depth} {incr i} {
        lappend ports A$i A${i}_N
    }
    lappend ports PC VDD VSS
    set size [format "w=%.4fu l=0.13u" $width]
    set lines [list ".subckt $name [join $ports { }]" "" "* latch" {*}$latch]
    set device 0
    foreach {label c o other prefix} {D_PC PC Y Y_N n D_GND VSS Y_N Y m} {
        lappend lines "" "* $label"
        set from $c
        for {set i 1} {$i <= $depth} {incr i} {
            set to [expr {$i == $depth ? $o : "$prefix$i"}]
            lappend lines "XM[incr device] $to A$i $from VSS sg13_lv_nmos $size"
            set from $to
        }
        for {set i 1} {$i <= $depth} {incr i} {
            lappend lines "XM[incr device] $other A${i}_N $c VSS sg13_lv_nmos $size"
        }
    }
    lappend lines "" ".ends"
    return [join $lines \n]
}

# network of one depth
proc egal::sizing::network {depth folder} {
    variable references
    if {![string is integer -strict $depth] || $depth < 1} {
        error "depth must be a positive integer, got '$depth'"
    }
    if {[dict exists $references $depth]} {
        set network [schematic [dict get $references $depth] $depth $folder]
        dict set network label depth$depth
        return $network
    }

    set inputs {}
    for {set i 1} {$i <= $depth} {incr i} {
        lappend inputs A$i
    }
    set full [expr {(1 << $depth) - 1}]
    set first_off [expr {$full >> 1}]
    set last_off [expr {$full - 1}]
    set reference [file join $folder [dict get $references 1].spice]

    # The first-off state leaves the inner nodes of the D_GND stack on
    # the high Y_N, so the next all-ones state discharges them as well.
    set network [dict create label depth$depth depth $depth cell stack$depth inputs $inputs text "" \
        latch [latch $reference [dict get $references 1]] \
        states [list 0 $full $full 0 $first_off $full $last_off $full 0]]
    set pairs {}
    foreach state [list 0 $first_off $last_off] {
        lappend pairs [list $state $full] [list $full $state]
    }
    dict set network pairs $pairs
    return $network
}

# network of a cell's schematic
proc egal::sizing::schematic {cell depth folder} {
    set inputs [egal::cells::inputs $cell]
    set path [file join $folder $cell.spice]
    set text [egal::spice::read_netlist $path]
    set expected [list Y Y_N]
    foreach input $inputs {
        lappend expected $input ${input}_N
    }
    lappend expected PC VDD VSS
    if {[catch {ports [egal::spice::subcircuit $text $cell]} found]} {
        error "schematic '$path': $found"
    }
    if {$found ne $expected} {
        error "schematic '$path' has ports '$found', expected '$expected'"
    }
    evaluation_widths $path $cell
    set network [dict create label $cell depth $depth cell $cell inputs $inputs text $text \
        states [egal::stimulus::states [llength $inputs]]]
    set highs {}
    set lows {}
    for {set state 0} {$state < (1 << [llength $inputs])} {incr state} {
        if {[output $network $state]} {
            lappend highs $state
        } else {
            lappend lows $state
        }
    }
    set pairs {}
    foreach high $highs {
        foreach low $lows {
            lappend pairs [list $low $high] [list $high $low]
        }
    }
    dict set network pairs $pairs
    return $network
}

# value of Y in one input state
proc egal::sizing::output {network state} {
    if {[dict get $network text] eq ""} {
        return [expr {$state == (1 << [llength [dict get $network inputs]]) - 1}]
    }
    return [egal::cells::evaluate [dict get $network cell] $state]
}

proc egal::sizing::netlist {network width name} {
    if {[dict get $network text] eq ""} {
        if {$width eq "drawn"} {
            error "stand-in [dict get $network cell] has no drawn widths"
        }
        return [stack [dict get $network depth] $width $name [dict get $network latch]]
    }
    return [resize [dict get $network text] [dict get $network cell] $width $name]
}

#-----------------------------------------------------------------------
# Decks
#-----------------------------------------------------------------------

proc egal::sizing::models {corner} {
    variable corners
    if {![dict exists $corners $corner]} {
        error "unknown corner '$corner'"
    }
    lassign [dict get $corners $corner] temperature level
    set library [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOSlv.lib]
    return [list ".lib $library mos_$corner" ".temp $temperature"]
}

# driver of the discharge runs
proc egal::sizing::driver {} {
    variable root
    variable driver
    variable driver_netlist
    set path $driver_netlist
    if {$path eq ""} {
        set path [file join $root build extracted $driver.spice]
    }
    return [dict create cell $driver netlist [file normalize $path]]
}

# Four-phase run at the discharge corner, each input pair driven by the
# extracted driver on the previous phase. Measure r<i> is the previously
# high output at the end of idle of cycle i.
proc egal::sizing::residual_deck {network width} {
    variable corners
    variable discharge
    variable frequency
    variable load
    variable slices
    set level [lindex [dict get $corners $discharge] 1]
    set period [expr {1.0 / $frequency}]
    set quarter [expr {$period / 4.0}]
    set inputs [dict get $network inputs]
    set count [llength $inputs]
    set states [dict get $network states]
    set cell [dict get $network cell]

    set lines [list "* sizing bench: $cell discharge, [tag $width]" ""]
    lappend lines {*}[models $discharge] "" [netlist $network $width network] ""

    set nodes {y y_n}
    foreach input $inputs {
        lappend nodes [string tolower $input] [string tolower $input]_n
    }
    lappend lines "Xcell [join $nodes { }] pc vdd 0 network" \
        "Cy y 0 $load" "Cyn y_n 0 $load" "Vvdd vdd 0 $level" \
        [egal::stimulus::power_clock Vpc pc $period $level]
    lappend lines {*}[egal::bench::drivers [driver] "" $inputs $states $period $level]

    set slice [expr {$period / $slices}]
    lappend lines "" ".control" \
        [format "tran %.6g %.6g 0 %.6g" $slice [expr {[llength $states] * $period}] $slice]
    for {set i 1} {$i < [llength $states]} {incr i} {
        set node [expr {[output $network [lindex $states [expr {$i - 1}]]] ? "y" : "y_n"}]
        lappend lines [format "meas tran r%d find v(%s) at=%.9g" $i $node \
            [expr {$i * $period + $quarter}]]
    }
    lappend lines "echo bench done" "quit" ".endc" ".end"
    return [join $lines \n]\n
}

# largest residual and its transition
proc egal::sizing::residual_worst {network log} {
    set states [dict get $network states]
    set names {}
    for {set i 1} {$i < [llength $states]} {incr i} {
        lappend names r$i
    }
    set values [egal::spice::measures $log $names]
    set worst [list -Inf {} {}]
    for {set i 1} {$i < [llength $states]} {incr i} {
        set value [expr {double([dict get $values r$i])}]
        if {$value > [lindex $worst 0]} {
            set worst [list $value [lindex $states [expr {$i - 1}]] [lindex $states $i]]
        }
    }
    return $worst
}

proc egal::sizing::residual_value {network log} {
    return [lindex [residual_worst $network $log] 0]
}

# Split the states into parts of at most cycles transitions, so that a
# long sequence runs in parallel. Each part repeats the last state of the
# one before as its warm-up, which is enough because every internal node
# is tied to c or to an output in every state.
proc egal::sizing::parts {network} {
    variable cycles
    set states [dict get $network states]
    set total [expr {[llength $states] - 1}]
    set count [expr {($total + $cycles - 1) / $cycles}]
    set size [expr {($total + $count - 1) / $count}]
    set parts {}
    for {set start 0} {$start < $total} {incr start $size} {
        lappend parts [dict replace $network states \
            [lrange $states $start [expr {min($start + $size, $total)}]]]
    }
    return $parts
}

# One instance per pair with its own inputs, on a common PC held at VPC
# after a 1 ns ramp. Measures s* sample the outputs just before the
# inputs switch and e* sample them the fixed delay later.
proc egal::sizing::flip_deck {network width corner} {
    variable corners
    variable load
    variable settle
    variable edge
    variable delay
    set level [lindex [dict get $corners $corner] 1]
    set inputs [dict get $network inputs]
    set count [llength $inputs]
    set cell [dict get $network cell]

    set lines [list "* sizing bench: $cell static flip at $corner, [tag $width]" ""]
    lappend lines {*}[models $corner] "" [netlist $network $width network] "" \
        "Vvdd vdd 0 $level" "Vpc pc 0 PWL(0 0 1n $level)"

    set k 0
    foreach pair [dict get $network pairs] {
        lassign $pair from to
        set nodes [list y_$k y_n_$k]
        for {set bit 0} {$bit < $count} {incr bit} {
            set node [string tolower [lindex $inputs $bit]]
            set before [egal::stimulus::bit $from $count $bit]
            set after [egal::stimulus::bit $to $count $bit]
            foreach rail [list ${node}_$k ${node}_n_$k] old [list $before [expr {!$before}]] \
                    new [list $after [expr {!$after}]] {
                lappend lines [format "V%s %s 0 PWL(0 %s %.6g %s %.6g %s)" $rail $rail \
                    [expr {$old * $level}] $settle [expr {$old * $level}] \
                    [expr {$settle + $edge}] [expr {$new * $level}]]
                lappend nodes $rail
            }
        }
        lappend lines "X$k [join $nodes { }] pc vdd 0 network" \
            "Cy$k y_$k 0 $load" "Cyn$k y_n_$k 0 $load"
        incr k
    }

    set end [expr {$settle + $delay}]
    lappend lines "" ".control" [format "tran 0.1n %.6g" [expr {$end + 1e-9}]]
    for {set i 0} {$i < $k} {incr i} {
        foreach {name node at} [list sy v(y_$i) $settle sn v(y_n_$i) $settle \
                                     ey v(y_$i) $end en v(y_n_$i) $end] {
            lappend lines [format "meas tran %s%d find %s at=%.9g" $name $i $node $at]
        }
    }
    lappend lines "echo bench done" "quit" ".endc" ".end"
    return [join $lines \n]\n
}

# Every pair must start settled in its first state and end in the
# second. A run that never settles counts as no flip.
proc egal::sizing::flip_value {network log level} {
    set pairs [dict get $network pairs]
    set names {}
    for {set i 0} {$i < [llength $pairs]} {incr i} {
        lappend names sy$i sn$i ey$i en$i
    }
    set values [egal::spice::measures $log $names]
    set i 0
    foreach pair $pairs {
        foreach state $pair prefix {s e} {
            set y [dict get $values ${prefix}y$i]
            set y_n [dict get $values ${prefix}n$i]
            if {[output $network $state]} {
                set good [flipped $y $y_n $level]
            } else {
                set good [flipped $y_n $y $level]
            }
            if {!$good} {
                return 0
            }
        }
        incr i
    }
    return 1
}

#-----------------------------------------------------------------------
# Runs
#-----------------------------------------------------------------------

namespace eval egal::sizing {
    variable base           ""
    variable jobs           1
    variable residual_cache [dict create]
    variable flip_cache     [dict create]
}

# run decks in parallel
proc egal::sizing::simulate {decks} {
    variable base
    variable jobs
    if {$base eq ""} {
        error "no run folder is set"
    }
    set runs {}
    dict for {name deck} $decks {
        set folder [file join $base $name]
        file mkdir $folder
        set path [file join $folder $name.sp]
        set handle [open $path w]
        puts -nonewline $handle $deck
        close $handle
        lappend runs [list $path $folder]
    }
    set result [dict create]
    foreach name [dict keys $decks] log [egal::spice::run_all $runs $jobs] {
        dict set result $name $log
    }
    return $result
}

# uncached runs in one batch
proc egal::sizing::prefetch {runs} {
    variable residual_cache
    variable flip_cache
    variable corners
    set decks [dict create]
    set wanted [dict create]
    foreach run $runs {
        lassign $run network width corner
        set cell [dict get $network cell]
        if {$corner eq ""} {
            set key [list $cell [tag $width]]
            set name [join [list $cell discharge [tag $width]] _]
            if {[dict exists $residual_cache $key] || [dict exists $wanted $key]} {
                continue
            }
            set parts [parts $network]
            set names {}
            set index 0
            foreach part $parts {
                set part_name [expr {[llength $parts] > 1 ? "${name}_[incr index]" : $name}]
                dict set decks $part_name [residual_deck $part $width]
                lappend names $part_name
            }
            dict set wanted $key [list $corner $parts $names]
        } else {
            set key [list $cell $corner [tag $width]]
            set name [join [list $cell flip $corner [tag $width]] _]
            if {[dict exists $flip_cache $key] || [dict exists $wanted $key]} {
                continue
            }
            dict set decks $name [flip_deck $network $width $corner]
            dict set wanted $key [list $corner [list $network] [list $name]]
        }
    }
    if {[dict size $decks] == 0} {
        return
    }

    set logs [simulate $decks]
    dict for {key entry} $wanted {
        lassign $entry corner networks names
        set found {}
        foreach network $networks name $names {
            if {![dict exists $logs $name]} {
                error "run $name left no log"
            }
            lappend found [list $network [dict get $logs $name]]
        }
        if {$corner eq ""} {
            set worst [list -Inf {} {}]
            foreach item $found {
                set part [residual_worst {*}$item]
                if {[lindex $part 0] > [lindex $worst 0]} {
                    set worst $part
                }
            }
            dict set residual_cache $key $worst
        } else {
            lassign [lindex $found 0] network log
            dict set flip_cache $key [flip_value $network $log [lindex [dict get $corners $corner] 1]]
        }
    }
}

# residual in V at one width, each width simulated once
proc egal::sizing::residual {network width} {
    variable residual_cache
    prefetch [list [list $network $width ""]]
    return [lindex [dict get $residual_cache [list [dict get $network cell] [tag $width]]] 0]
}

# transition of the worst residual
proc egal::sizing::worst {network width} {
    variable residual_cache
    prefetch [list [list $network $width ""]]
    return [lrange [dict get $residual_cache [list [dict get $network cell] [tag $width]]] 1 2]
}

proc egal::sizing::flips {network corner width} {
    variable flip_cache
    prefetch [list [list $network $width $corner]]
    return [dict get $flip_cache [list [dict get $network cell] $corner [tag $width]]]
}

# residuals ahead of the search
# runs ahead of the search
proc egal::sizing::ahead {network widths} {
    variable corners
    set runs {}
    foreach width $widths {
        lappend runs [list $network $width ""]
        foreach corner [dict keys $corners] {
            lappend runs [list $network $width $corner]
        }
    }
    prefetch $runs
}

# both bounds, discharge first
proc egal::sizing::meets {network width} {
    variable corners
    variable discharge
    set level [lindex [dict get $corners $discharge] 1]
    if {![discharged [residual $network $width] $level]} {
        return 0
    }
    prefetch [lmap corner [dict keys $corners] {list $network $width $corner}]
    foreach corner [dict keys $corners] {
        if {![flips $network $corner $width]} {
            return 0
        }
    }
    return 1
}

# The check runs no flip margins, because its verdict needs none.
proc egal::sizing::size {network {check 0}} {
    variable first
    variable step
    variable steps
    variable floor
    variable halvings
    variable corners
    variable discharge
    variable jobs
    set width [search [list egal::sizing::meets $network] $first $step $steps \
        [list egal::sizing::ahead $network] $jobs]
    set level [lindex [dict get $corners $discharge] 1]
    set residual [residual $network $width]
    set result [dict create label [dict get $network label] depth [dict get $network depth] \
        cell [dict get $network cell] width $width residual $residual \
        percent [expr {100.0 * $residual / $level}] \
        transition [transition $network [worst $network $width]] flip {}]
    if {!$check} {
        foreach corner [dict keys $corners] {
            lassign [bisect [list egal::sizing::flips $network $corner] $floor $width $halvings] \
                smallest at_floor
            dict set result flip $corner [list $smallest [expr {$width / $smallest}] $at_floor]
        }
    }
    return $result
}

# both bounds at drawn widths
proc egal::sizing::as_drawn {network} {
    variable corners
    variable discharge
    variable limit
    prefetch [concat [list [list $network drawn ""]] \
        [lmap corner [dict keys $corners] {list $network drawn $corner}]]
    set level [lindex [dict get $corners $discharge] 1]
    set residual [residual $network drawn]
    set result [dict create cell [dict get $network cell] residual $residual \
        limit [expr {$limit * $level}] worst [transition $network [worst $network drawn]] \
        flips [dict create]]
    foreach corner [dict keys $corners] {
        dict set result flips $corner [flips $network $corner drawn]
    }
    return $result
}

#-----------------------------------------------------------------------
# Check of the schematics
#-----------------------------------------------------------------------

# smallest evaluation width of every schematic in the folder, in um
proc egal::sizing::cell_widths {folder} {
    variable depths
    set paths [lsort [glob -nocomplain -directory $folder *.spice]]
    set found [dict create]
    foreach path $paths {
        set cell [file rootname [file tail $path]]
        if {![dict exists $depths $cell]} {
            error "no network depth is known for cell '$cell'"
        }
        set widths [evaluation_widths $path $cell]
        dict set found $cell [tcl::mathfunc::min {*}[dict values $widths]]
    }
    foreach cell [dict keys $depths] {
        if {![dict exists $found $cell]} {
            error "schematic [file join $folder $cell.spice] is missing"
        }
    }
    return $found
}

# cells narrower than the width their depth needs; compared in nm
proc egal::sizing::compare {widths required} {
    variable depths
    set failures {}
    dict for {cell width} $widths {
        set depth [dict get $depths $cell]
        if {![dict exists $required $depth]} {
            error "no width was found for depth $depth of cell '$cell'"
        }
        set needed [dict get $required $depth]
        if {round($width * 1000) < round($needed * 1000)} {
            lappend failures [format "%s: evaluation width %.2f um is below %.2f um for depth %d" \
                $cell $width $needed $depth]
        }
    }
    return $failures
}

# bounds missed as drawn
proc egal::sizing::judge {result} {
    variable corners
    variable discharge
    set cell [dict get $result cell]
    set failures {}
    if {![discharged [dict get $result residual] [lindex [dict get $corners $discharge] 1]]} {
        lappend failures [format "%s: residual %.1f mV after %s is not below %.1f mV" $cell \
            [expr {1000 * [dict get $result residual]}] [dict get $result worst] \
            [expr {1000 * [dict get $result limit]}]]
    }
    dict for {corner flipped} [dict get $result flips] {
        if {!$flipped} {
            lappend failures "$cell: no static flip at $corner"
        }
    }
    return $failures
}

#-----------------------------------------------------------------------
# Report
#-----------------------------------------------------------------------

# transition as input bits
proc egal::sizing::transition {network pair} {
    set count [llength [dict get $network inputs]]
    return [join [lmap state $pair {format %0*b $count $state}] " to "]
}

proc egal::sizing::print_values {result} {
    set prefix [dict get $result label]
    puts "$prefix.network = [dict get $result cell]"
    puts [format "%s.width_um = %.2f" $prefix [dict get $result width]]
    puts [format "%s.residual_v = %.4f" $prefix [dict get $result residual]]
    puts [format "%s.residual_pct = %.2f" $prefix [dict get $result percent]]
    puts "$prefix.worst_transition = [dict get $result transition]"
    dict for {corner flip} [dict get $result flip] {
        lassign $flip smallest margin at_floor
        puts [format "%s.flip_width_%s_um = %.4f" $prefix $corner $smallest]
        puts [format "%s.flip_margin_%s = %.2f" $prefix $corner $margin]
        puts [format "%s.flip_at_floor_%s = %d" $prefix $corner $at_floor]
    }
}

# A margin marked ">=" is a lower limit, because the network still
# flipped at the floor of the bisection. A "-" was not run.
proc egal::sizing::print_table {results} {
    variable corners
    set heading [format "%-5s  %-10s  %-8s  %-11s  %-10s" depth network width_um residual_mv residual_%]
    foreach corner [dict keys $corners] {
        append heading [format "  %-6s" $corner]
    }
    puts $heading
    foreach result $results {
        set row [format "%-5d  %-10s  %-8.2f  %-11.1f  %-10.2f" [dict get $result depth] \
            [dict get $result cell] [dict get $result width] \
            [expr {1000 * [dict get $result residual]}] [dict get $result percent]]
        foreach corner [dict keys $corners] {
            if {![dict exists $result flip $corner]} {
                append row [format "  %-6s" -]
                continue
            }
            lassign [dict get $result flip $corner] smallest margin at_floor
            append row [format "  %-6s" [format "%s%.2f" [expr {$at_floor ? ">=" : ""}] $margin]]
        }
        puts $row
    }
}

# residual at each quoted width
proc egal::sizing::print_quoted {network} {
    variable quoted
    set cell [dict get $network cell]
    ahead $network $quoted
    foreach width $quoted {
        puts [format "%s.residual_v_at_%.2f = %.4f" $cell $width [residual $network $width]]
        puts [format "%s.worst_transition_at_%.2f = %s" $cell $width \
            [transition $network [worst $network $width]]]
    }
}

proc egal::sizing::print_drawn {result widths} {
    set cell [dict get $result cell]
    puts [format "check.%s.width_um = %.2f" $cell [dict get $widths $cell]]
    puts [format "check.%s.residual_v = %.4f" $cell [dict get $result residual]]
    puts [format "check.%s.limit_v = %.4f" $cell [dict get $result limit]]
    puts "check.$cell.worst_transition = [dict get $result worst]"
    dict for {corner flipped} [dict get $result flips] {
        puts "check.$cell.flip_$corner = $flipped"
    }
}

#-----------------------------------------------------------------------
# Main
#-----------------------------------------------------------------------

proc egal::sizing::usage {} {
    puts stderr "usage: sizing.tcl ?-check? ?-cells FOLDER? ?-dir FOLDER? ?-jobs N? ?-driver NETLIST?"
    exit 2
}

proc egal::sizing::main {argv} {
    variable root
    variable base
    variable driver_netlist
    variable depths
    variable own
    variable first
    variable corners
    variable jobs
    set check 0
    set folder [file join $root cells]
    set dir ""
    set jobs [egal::spice::cores]
    while {[llength $argv]} {
        set argv [lassign $argv option]
        switch -- $option {
            -check { set check 1 }
            -cells - -dir - -jobs - -driver {
                if {![llength $argv]} { usage }
                set argv [lassign $argv value]
                switch -- $option {
                    -cells  { set folder $value }
                    -dir    { set dir $value }
                    -jobs   { set jobs $value }
                    -driver { set driver_netlist $value }
                }
            }
            default { usage }
        }
    }
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "-jobs takes a positive count of runs, got '$jobs'"
    }
    # Clear only the default folder, so that a stale run of the same kind
    # is never mistaken for this one.
    if {$dir eq ""} {
        set dir [file join $root build sizing [expr {$check ? "check" : "full"}]]
        file delete -force $dir
    }
    set base [file normalize $dir]
    file mkdir $base

    # schematics before any simulation
    if {$check} {
        set widths [cell_widths $folder]
        set judged [dict filter $widths script {cell width} {expr {$cell ni $own}}]
        set wanted [lsort -integer -unique [lmap cell [dict keys $judged] {dict get $depths $cell}]]
        set owned [lmap cell [dict keys $widths] {expr {$cell in $own ? $cell : [continue]}}]
    } else {
        set wanted {1 2 3 4}
        set owned $own
    }
    set networks [lmap depth $wanted {network $depth $folder}]
    set schematics {}
    foreach cell $owned {
        if {![dict exists $depths $cell]} {
            error "no network depth is known for cell '$cell'"
        }
        lappend schematics [schematic $cell [dict get $depths $cell] $folder]
    }

    # Run the whole check in one batch, longest first, so that it takes
    # about as long as its slowest run. The depths' flips do not wait for
    # their discharge, which almost always passes.
    if {$check} {
        set runs {}
        foreach network $schematics {
            lappend runs [list $network drawn ""]
            foreach corner [dict keys $corners] {
                lappend runs [list $network drawn $corner]
            }
        }
        foreach network $networks {
            lappend runs [list $network $first ""]
            foreach corner [dict keys $corners] {
                lappend runs [list $network $first $corner]
            }
        }
        prefetch $runs
    }

    # widths by depth
    set results {}
    set required [dict create]
    foreach network $networks {
        set result [size $network $check]
        print_values $result
        lappend results $result
        dict set required [dict get $network depth] [dict get $result width]
    }

    # cells on their own schematics
    set failures {}
    foreach network $schematics {
        if {$check} {
            set result [as_drawn $network]
            print_drawn $result $widths
            lappend failures {*}[judge $result]
        } else {
            set result [size $network]
            print_values $result
            print_quoted $network
            lappend results $result
        }
    }
    if {[llength $results]} {
        puts ""
        print_table $results
    }

    if {$check} {
        puts ""
        dict for {cell width} $judged {
            puts [format "check.%s.width_um = %.2f" $cell $width]
            puts [format "check.%s.required_um = %.2f" $cell \
                [dict get $required [dict get $depths $cell]]]
        }
        lappend failures {*}[compare $judged $required]
        foreach failure $failures {
            puts stderr "sizing.tcl: $failure"
        }
        if {[llength $failures]} {
            return 1
        }
        puts "sizing check passed"
    }
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {egal::sizing::main $argv} status]} {
        puts stderr "sizing.tcl: $status"
        exit 1
    }
    exit $status
}
