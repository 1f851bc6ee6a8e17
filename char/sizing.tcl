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
        egal_buf   1
        egal_and2  2
        egal_or2   2
        egal_xor2  2
    }
}
source [file join $egal::sizing::here spice.tcl]
source [file join $egal::sizing::here stimulus.tcl]
source [file join $egal::sizing::here cells.tcl]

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

# First width on the grid for which the command prefix test returns true.
# count is the number of steps above first that may be tried.
proc egal::sizing::search {test first step count} {
    for {set k 0} {$k <= $count} {incr k} {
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

# evaluation devices of a cell as name -> width in um
proc egal::sizing::evaluation_widths {path cell} {
    if {[catch {egal::spice::subcircuit [egal::spice::read_netlist $path] $cell} lines]} {
        error "schematic '$path': $lines"
    }
    set widths [dict create]
    foreach line $lines {
        if {[regexp -nocase {^\s*xm\S*} $line]} {
            dict set widths [lindex $line 0] [device_width $line]
        }
    }
    if {[dict size $widths] == 0} {
        error "schematic '$path' has no XM device"
    }
    return $widths
}

# ports of a subcircuit from its .subckt line
proc egal::sizing::ports {lines} {
    regexp -nocase {^\s*\.subckt\s+\S+\s*(.*)$} [lindex $lines 0] -> rest
    return $rest
}

# the subcircuit renamed, with every XM device at the given width
proc egal::sizing::resize {text cell width name} {
    set lines [egal::spice::subcircuit $text $cell]
    set count 0
    set result {}
    foreach line $lines {
        if {[regexp -nocase {^\s*\.subckt\s+\S+(.*)$} $line -> ports]} {
            set line ".subckt $name$ports"
        } elseif {[regexp -nocase {^\s*xm\S*} $line]} {
            device_width $line
            regsub -nocase {\mw\s*=\s*\S+} $line [format "w=%.4fu" $width] line
            incr count
        }
        lappend result $line
    }
    if {$count == 0} {
        error "subcircuit '$cell' has no XM device"
    }
    return [join $result \n]
}

#-----------------------------------------------------------------------
# Networks
#-----------------------------------------------------------------------

# Stand-in for a depth without a cell: a series stack to o and its
# parallel complement to o_n, in D_PC and again in D_GND.
proc egal::sizing::stack {depth width name} {
    set ports [list Y Y_N]
    for {set i 1} {$i <= $depth} {incr i} {
        lappend ports A$i A${i}_N
    }
    lappend ports PC VDD VSS
    set size [format "w=%.4fu l=0.13u" $width]
    set lines [list ".subckt $name [join $ports { }]" "" "* latch" \
        "XP1 Y   Y_N PC  VDD sg13_lv_pmos w=0.30u l=0.13u" \
        "XP2 Y_N Y   PC  VDD sg13_lv_pmos w=0.30u l=0.13u" \
        "XN1 Y   Y_N VSS VSS sg13_lv_nmos w=0.30u l=0.13u" \
        "XN2 Y_N Y   VSS VSS sg13_lv_nmos w=0.30u l=0.13u"]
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

# Network of one depth: the cell's schematic for depths 1 and 2 and the
# stand-in above. States run from a warm-up state, and pairs are the
# static changes that flip the output.
proc egal::sizing::network {depth folder} {
    variable references
    if {![string is integer -strict $depth] || $depth < 1} {
        error "depth must be a positive integer, got '$depth'"
    }
    if {[dict exists $references $depth]} {
        set cell [dict get $references $depth]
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
        set network [dict create depth $depth cell $cell inputs $inputs text $text \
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
    } else {
        set inputs {}
        for {set i 1} {$i <= $depth} {incr i} {
            lappend inputs A$i
        }
        set full [expr {(1 << $depth) - 1}]
        set first_off [expr {$full >> 1}]
        set last_off [expr {$full - 1}]

        # The first-off state leaves the inner nodes of the D_GND stack on
        # the high Y_N, so the next all-ones state discharges them as well.
        set network [dict create depth $depth cell stack$depth inputs $inputs text "" \
            states [list 0 $full $full 0 $first_off $full $last_off $full 0]]
        set pairs {}
        foreach state [list 0 $first_off $last_off] {
            lappend pairs [list $state $full] [list $full $state]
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
        return [stack [dict get $network depth] $width $name]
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

# Four-phase run at the discharge corner. Measure r<i> is the previously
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
    set depth [dict get $network depth]

    set lines [list [format "* sizing bench: depth %d discharge at W = %.4f um" $depth $width] ""]
    lappend lines {*}[models $discharge] "" [netlist $network $width network] ""

    set nodes {y y_n}
    foreach input $inputs {
        lappend nodes [string tolower $input] [string tolower $input]_n
    }
    lappend lines "Xcell [join $nodes { }] pc vdd 0 network" \
        "Cy y 0 $load" "Cyn y_n 0 $load" "Vvdd vdd 0 $level" \
        [egal::stimulus::power_clock Vpc pc $period $level]
    lappend lines {*}[egal::stimulus::inputs $inputs $states $period $level]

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

# largest residual of the run, in V
proc egal::sizing::residual_value {network log} {
    set names {}
    for {set i 1} {$i < [llength [dict get $network states]]} {incr i} {
        lappend names r$i
    }
    set values [egal::spice::measures $log $names]
    set largest -Inf
    foreach value [dict values $values] {
        set largest [expr {max($largest, $value)}]
    }
    return $largest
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
    set depth [dict get $network depth]

    set lines [list [format "* sizing bench: depth %d static flip at %s, W = %.4f um" \
        $depth $corner $width] ""]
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
    variable residual_cache [dict create]
    variable flip_cache     [dict create]
}

proc egal::sizing::simulate {deck name} {
    variable base
    if {$base eq ""} {
        error "no run folder is set"
    }
    set folder [file join $base $name]
    file mkdir $folder
    set path [file join $folder $name.sp]
    set handle [open $path w]
    puts -nonewline $handle $deck
    close $handle
    return [egal::spice::run $path $folder]
}

# residual in V at one width, each width simulated once
proc egal::sizing::residual {network width} {
    variable residual_cache
    set key [list [dict get $network depth] [format %.4f $width]]
    if {![dict exists $residual_cache $key]} {
        set name [format "d%d_discharge_w%.4f" [dict get $network depth] $width]
        set log [simulate [residual_deck $network $width] $name]
        dict set residual_cache $key [residual_value $network $log]
    }
    return [dict get $residual_cache $key]
}

proc egal::sizing::flips {network corner width} {
    variable flip_cache
    variable corners
    set key [list [dict get $network depth] $corner [format %.4f $width]]
    if {![dict exists $flip_cache $key]} {
        set name [format "d%d_flip_%s_w%.4f" [dict get $network depth] $corner $width]
        set log [simulate [flip_deck $network $width $corner] $name]
        dict set flip_cache $key [flip_value $network $log [lindex [dict get $corners $corner] 1]]
    }
    return [dict get $flip_cache $key]
}

# both bounds; the flip runs only once the discharge is met
proc egal::sizing::meets {network width} {
    variable corners
    variable discharge
    set level [lindex [dict get $corners $discharge] 1]
    if {![discharged [residual $network $width] $level]} {
        return 0
    }
    foreach corner [dict keys $corners] {
        if {![flips $network $corner $width]} {
            return 0
        }
    }
    return 1
}

# width, residual and flip margins of one network
proc egal::sizing::size {network} {
    variable first
    variable step
    variable steps
    variable floor
    variable halvings
    variable corners
    variable discharge
    set width [search [list egal::sizing::meets $network] $first $step $steps]
    set level [lindex [dict get $corners $discharge] 1]
    set residual [residual $network $width]
    set result [dict create depth [dict get $network depth] cell [dict get $network cell] \
        width $width residual $residual percent [expr {100.0 * $residual / $level}]]
    foreach corner [dict keys $corners] {
        lassign [bisect [list egal::sizing::flips $network $corner] $floor $width $halvings] \
            smallest at_floor
        dict set result flip $corner [list $smallest [expr {$width / $smallest}] $at_floor]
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

#-----------------------------------------------------------------------
# Report
#-----------------------------------------------------------------------

proc egal::sizing::print_values {result} {
    set prefix depth[dict get $result depth]
    puts "$prefix.network = [dict get $result cell]"
    puts [format "%s.width_um = %.2f" $prefix [dict get $result width]]
    puts [format "%s.residual_v = %.4f" $prefix [dict get $result residual]]
    puts [format "%s.residual_pct = %.2f" $prefix [dict get $result percent]]
    dict for {corner flip} [dict get $result flip] {
        lassign $flip smallest margin at_floor
        puts [format "%s.flip_width_%s_um = %.4f" $prefix $corner $smallest]
        puts [format "%s.flip_margin_%s = %.2f" $prefix $corner $margin]
        puts [format "%s.flip_at_floor_%s = %d" $prefix $corner $at_floor]
    }
}

# A margin marked ">=" is a lower limit, because the network still
# flipped at the floor of the bisection.
proc egal::sizing::print_table {results} {
    variable corners
    set heading [format "%-5s  %-9s  %-8s  %-11s  %-9s" depth network width_um residual_mv residual_%]
    foreach corner [dict keys $corners] {
        append heading [format "  %-6s" $corner]
    }
    puts $heading
    foreach result $results {
        set row [format "%-5d  %-9s  %-8.2f  %-11.1f  %-9.2f" [dict get $result depth] \
            [dict get $result cell] [dict get $result width] \
            [expr {1000 * [dict get $result residual]}] [dict get $result percent]]
        foreach corner [dict keys $corners] {
            lassign [dict get $result flip $corner] smallest margin at_floor
            append row [format "  %-6s" [format "%s%.2f" [expr {$at_floor ? ">=" : ""}] $margin]]
        }
        puts $row
    }
}

#-----------------------------------------------------------------------
# Main
#-----------------------------------------------------------------------

proc egal::sizing::usage {} {
    puts stderr "usage: sizing.tcl ?-check? ?-cells FOLDER? ?-dir FOLDER?"
    exit 2
}

proc egal::sizing::main {argv} {
    variable root
    variable base
    variable depths
    set check 0
    set folder [file join $root cells]
    set dir ""
    while {[llength $argv]} {
        set argv [lassign $argv option]
        switch -- $option {
            -check { set check 1 }
            -cells {
                if {![llength $argv]} { usage }
                set argv [lassign $argv folder]
            }
            -dir {
                if {![llength $argv]} { usage }
                set argv [lassign $argv dir]
            }
            default { usage }
        }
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
        set wanted [lsort -integer -unique [lmap cell [dict keys $widths] {dict get $depths $cell}]]
    } else {
        set wanted {1 2 3 4}
    }

    set results {}
    set required [dict create]
    foreach depth $wanted {
        set result [size [network $depth $folder]]
        print_values $result
        lappend results $result
        dict set required $depth [dict get $result width]
    }
    puts ""
    print_table $results

    if {$check} {
        puts ""
        dict for {cell width} $widths {
            puts [format "check.%s.width_um = %.2f" $cell $width]
            puts [format "check.%s.required_um = %.2f" $cell \
                [dict get $required [dict get $depths $cell]]]
        }
        set failures [compare $widths $required]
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
