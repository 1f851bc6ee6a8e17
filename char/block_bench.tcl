#!/usr/bin/env tclsh
#=======================================================================
# block_bench.tcl    energy bench of the whole extracted block
#=======================================================================

# Run from the project's root as
#   tclsh char/block_bench.tcl ?-vectors 256? ?-chunks 8? ?-dir FOLDER? ...
# Figures go to FOLDER/periods.txt and FOLDER/figures.txt.

namespace eval egal::block {
    variable here [file dirname [file normalize [info script]]]
    variable supplies  {pc0 pc1 pc2 pc3 vdd vdd_capture}
    variable subckt    egal_pe
    # a phase's Eav against the sum of its gates, relative
    variable tolerance 0.30
}
source [file join $egal::block::here bench.tcl]
source [file join $egal::block::here pairs.tcl]
source [file join [file dirname $egal::block::here] block pe_model.tcl]

#-----------------------------------------------------------------------
# Structure of the netlist
#-----------------------------------------------------------------------

# egal gates and capture row of the netlist
proc egal::block::structure {path} {
    set gates {}
    set capture {}
    set driven {}
    dict for {name instance} [dict get [egal::pairs::read_verilog $path] instances] {
        set cell [dict get $instance cell]
        set pins [dict get $instance pins]
        if {[string match sg13g2_* $cell]} {
            lappend capture $name
            if {![dict exists $pins Y]} {
                error "$path: kit cell $name drives no Y"
            }
            lappend driven [dict get $pins Y]
            continue
        }
        foreach pin [list Y PC {*}[egal::cells::inputs $cell]] {
            if {![dict exists $pins $pin]} {
                error "$path: $name ($cell) has no pin $pin"
            }
        }
        if {![regexp {^PC([0-3])$} [dict get $pins PC] -> phase]} {
            error "$path: $name takes '[dict get $pins PC]' as its power-clock"
        }
        lappend gates [dict create name $name cell $cell phase $phase \
            output [dict get $pins Y] pins $pins]
    }
    if {[llength $gates] == 0} {
        error "$path: no egal gates"
    }
    return [dict create gates $gates capture $capture capture_nets $driven]
}

# outputs against the model
proc egal::block::values {structure vector} {
    set values $vector
    dict for {name value} $vector {
        dict set values ${name}_n [expr {!$value}]
    }
    set waiting [dict get $structure gates]
    while {[llength $waiting] > 0} {
        set later {}
        foreach gate $waiting {
            set state 0
            set ready 1
            foreach pin [egal::cells::inputs [dict get $gate cell]] {
                set net [dict get $gate pins $pin]
                if {![dict exists $values $net]} {
                    set ready 0
                    break
                }
                set state [expr {2 * $state + [dict get $values $net]}]
            }
            if {$ready} {
                set value [egal::cells::evaluate [dict get $gate cell] $state]
                dict set values [dict get $gate output] $value
                if {[dict exists $gate pins Y_N]} {
                    dict set values [dict get $gate pins Y_N] [expr {!$value}]
                }
            } else {
                lappend later $gate
            }
        }
        if {[llength $later] == [llength $waiting]} {
            error "no value reaches [join [lmap gate $later {dict get $gate name}] {, }]"
        }
        set waiting $later
    }
    dict for {name value} [egal::pe::evaluate $vector] {
        if {![dict exists $values $name] || [dict get $values $name] != $value} {
            error "the netlist gives $name = [expr {[dict exists $values $name] ? [dict get $values $name] : {none}}],\
                the model $value"
        }
    }
    return $values
}

# Hamming weight of the true rails that each phase evaluates
proc egal::block::weights {structure values} {
    set weights {0 0 0 0}
    foreach gate [dict get $structure gates] {
        set phase [dict get $gate phase]
        lset weights $phase [expr {[lindex $weights $phase] + [dict get $values [dict get $gate output]]}]
    }
    return $weights
}

#-----------------------------------------------------------------------
# Supply split
#-----------------------------------------------------------------------

# The extracted block with the capture row's VDD on a port of its own,
# VDD_CAPTURE: every device with a terminal on a net that a kit cell
# drives or inside a kit cell, and every capacitor from VDD to such a
# net. Both ports are held at the same voltage in the bench, so the
# circuit is unchanged and each source's current is one part's.
proc egal::block::split_supply {text structure} {
    variable subckt
    set own [dict create]
    foreach net [dict get $structure capture_nets] {
        dict set own $net 1
    }
    set prefixes [lmap name [dict get $structure capture] {string cat $name /}]
    set capture_node [list apply {{own prefixes node} {
        if {[dict exists $own $node]} {
            return 1
        }
        foreach prefix $prefixes {
            if {[string first $prefix $node] == 0} {
                return 1
            }
        }
        return 0
    }} $own $prefixes]

    regsub -all {\n\+} $text " " text
    set lines {}
    set inside 0
    set header 0
    set moved 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[regexp -nocase "^\\s*\\.subckt\\s+$subckt\\M" $line]} {
            if {"VDD" ni $words} {
                error "subcircuit $subckt has no VDD port"
            }
            set inside 1
            incr header
            lappend lines "$line VDD_CAPTURE"
            continue
        }
        if {$inside && [regexp -nocase {^\s*\.ends\M} $line]} {
            set inside 0
        }
        if {!$inside || "VDD" ni $words || [string match {\**} [lindex $words 0]]} {
            lappend lines $line
            continue
        }
        switch -regexp -- [lindex $words 0] {
            {^[Xx]} {
                set nodes [lrange $words 1 4]
            }
            {^[Cc]} {
                set nodes [lrange $words 1 2]
            }
            default {
                error "cannot place a line on VDD: '[string range $line 0 60]'"
            }
        }
        set ours 0
        foreach node $nodes {
            if {[{*}$capture_node $node]} {
                set ours 1
            }
        }
        if {$ours} {
            lappend lines [join [lmap word $words {expr {$word eq "VDD" ? "VDD_CAPTURE" : $word}}] " "]
            incr moved
        } else {
            lappend lines $line
        }
    }
    if {$header != 1} {
        error "expected one subcircuit $subckt, found $header"
    }
    if {$moved == 0} {
        error "no device or capacitor of the capture row lies on VDD"
    }
    return [list [join $lines \n] $moved]
}

#-----------------------------------------------------------------------
# Vectors and chunks
#-----------------------------------------------------------------------

# Each chunk starts on the vector before its first in the list, so that
# every measured period follows the same vector as in one long run.
proc egal::block::chunks {order vectors count} {
    set total [llength $order]
    if {![string is integer -strict $vectors] || $vectors < 1 || $vectors > $total} {
        error "-vectors must be 1 to $total, got '$vectors'"
    }
    if {![string is integer -strict $count] || $count < 1 || $vectors % $count} {
        error "-chunks must divide the $vectors vectors, got '$count'"
    }
    set size [expr {$vectors / $count}]
    set chunks {}
    for {set c 0} {$c < $count} {incr c} {
        set first [expr {$c * $size}]
        set numbers [list [lindex $order [expr {($first - 1 + $total) % $total}]]]
        for {set k 0} {$k <= $size} {incr k} {
            lappend numbers [lindex $order [expr {($first + $k) % $total}]]
        }
        lappend chunks [dict create first $first numbers $numbers]
    }
    return $chunks
}

#-----------------------------------------------------------------------
# Deck
#-----------------------------------------------------------------------

# Start of the measured window of a supply for vector n: a phase's own
# period from its idle on, PC0's for the egal cells' VDD, and PC3's for
# the capture row, which takes PC3's outputs as they evaluate.
proc egal::block::window {supply n period} {
    set lag 0
    if {[regexp {^pc([0-3])$} $supply -> phase]} {
        set lag $phase
    } elseif {$supply eq "vdd_capture"} {
        set lag 3
    }
    return [expr {($n + $lag / 4.0) * $period}]
}

# options: header netlist ports level frequency steps numbers
proc egal::block::deck {options} {
    variable supplies
    variable subckt
    dict with options {}
    set period [expr {1e-6 / $frequency}]
    set periods [llength $numbers]
    set measured [expr {$periods - 2}]
    set outputs $egal::pe::outputs

    set nodes {}
    foreach port $ports {
        lappend nodes [expr {$port eq "VSS" ? 0 : [string tolower $port]}]
    }
    set lines [list "* block bench: $subckt, $measured vectors at $frequency MHz" ""]
    lappend lines ".include $header" ".include $netlist" ".options reltol=1e-4" "" \
        "Xblock [join $nodes { }] $subckt" "Vvdd vdd 0 $level" "Vvdd_capture vdd_capture 0 $level"
    for {set k 0} {$k < 4} {incr k} {
        lappend lines [egal::stimulus::power_clock Vpc$k pc$k $period $level $k]
    }

    # input rails shaped as phase 3's outputs
    foreach name $egal::pe::inputs {
        set true {}
        foreach number $numbers {
            lappend true [dict get [egal::pe::vector $number] $name]
        }
        lappend lines [egal::stimulus::rail V$name $name $true $period $level] \
            [egal::stimulus::rail V${name}_n ${name}_n [lmap bit $true {expr {!$bit}}] $period $level]
    }

    set saved {}
    foreach supply $supplies {
        lappend saved v($supply) i(v$supply)
    }
    foreach name $outputs {
        lappend saved v($name) v(${name}_n) v(${name}_q)
    }
    lappend lines "" ".control" "save [join $saved { }]" \
        [format "tran %.6g %.6g 0 %.6g" [expr {$period / $steps}] \
            [expr {$periods * $period}] [expr {$period / $steps}]]
    foreach supply $supplies {
        lappend lines "let e_$supply = -v($supply) * i(v$supply)"
    }
    for {set n 1} {$n <= $measured} {incr n} {
        foreach supply $supplies {
            set start [window $supply $n $period]
            lappend lines [format "meas tran e_%s_%d integ e_%s from=%.9g to=%.9g" \
                $supply $n $supply $start [expr {$start + $period}]]
        }
        # PC3's hold of vector n, then the latch after the rails fall
        set hold [expr {($n + 1.375) * $period}]
        set latched [expr {($n + 1.875) * $period}]
        foreach name $outputs {
            lappend lines \
                [format "meas tran h_%s_%d find v(%s) at=%.9g" $name $n $name $hold] \
                [format "meas tran h_%s_n_%d find v(%s_n) at=%.9g" $name $n $name $hold] \
                [format "meas tran q_%s_%d find v(%s_q) at=%.9g" $name $n $name $latched]
        }
    }
    lappend lines "rusage all" "echo bench done" "quit" ".endc" ".end"
    return [join $lines \n]\n
}

#-----------------------------------------------------------------------
# Results
#-----------------------------------------------------------------------

# periods of one chunk's log
proc egal::block::periods {text numbers level} {
    variable supplies
    set outputs $egal::pe::outputs
    set measured [expr {[llength $numbers] - 2}]
    if {$measured < 1} {
        error "a chunk needs a fill vector, one measured vector and the one after"
    }
    set names {}
    for {set n 1} {$n <= $measured} {incr n} {
        foreach supply $supplies {
            lappend names e_${supply}_$n
        }
        foreach name $outputs {
            lappend names h_${name}_$n h_${name}_n_$n q_${name}_$n
        }
    }
    set values [egal::spice::measures $text $names]

    set rows {}
    for {set n 1} {$n <= $measured} {incr n} {
        set number [lindex $numbers $n]
        set expected [egal::pe::evaluate [egal::pe::vector $number]]
        set row [dict create vector $number]
        foreach supply $supplies {
            dict set row $supply [expr {[dict get $values e_${supply}_$n] * 1e15}]
        }
        set samples {}
        foreach name $outputs {
            set high [expr {[dict get $expected $name] * $level}]
            set low [expr {$level - $high}]
            lappend samples [list [dict get $values h_${name}_$n] $high] \
                [list [dict get $values h_${name}_n_$n] $low] \
                [list [dict get $values q_${name}_$n] $high]
        }
        dict set row errors [egal::figures::output_errors $samples $level]
        lappend rows $row
    }
    return [dict merge [dict create rows $rows] [usage $text]]
}

# Pearson correlation
proc egal::block::correlation {xs ys} {
    if {[llength $xs] != [llength $ys]} {
        error "series of [llength $xs] and [llength $ys] values"
    }
    set n [llength $xs]
    if {$n < 2} {
        error "a correlation needs at least two values, got $n"
    }
    foreach value [concat $xs $ys] {
        if {![egal::spice::is_number $value]} {
            error "not a number: '$value'"
        }
    }
    set mx [expr {[tcl::mathop::+ {*}$xs] / double($n)}]
    set my [expr {[tcl::mathop::+ {*}$ys] / double($n)}]
    set sxy 0.0
    set sxx 0.0
    set syy 0.0
    foreach x $xs y $ys {
        set sxy [expr {$sxy + ($x - $mx) * ($y - $my)}]
        set sxx [expr {$sxx + ($x - $mx) ** 2}]
        set syy [expr {$syy + ($y - $my) ** 2}]
    }
    if {$sxx == 0 || $syy == 0} {
        error "a series is constant, so the correlation is undefined"
    }
    return [expr {$sxy / sqrt($sxx * $syy)}]
}

# Figures of every supply, and of egal, the sum of the power-clocks and
# the egal cells' VDD. The capture row is correlated with the weight of
# the captured outputs, the VDD rows with that of all four phases.
proc egal::block::figures {rows structure expected} {
    variable supplies
    if {[llength $rows] != $expected} {
        error "[llength $rows] measured periods, expected $expected"
    }
    set names [list {*}$supplies egal]
    set weights [dict create]
    foreach name $names {
        dict set weights $name {}
    }
    foreach row $rows {
        set vector [egal::pe::vector [dict get $row vector]]
        set values [values $structure $vector]
        set phase [weights $structure $values]
        for {set k 0} {$k < 4} {incr k} {
            dict lappend weights pc$k [lindex $phase $k]
        }
        dict lappend weights vdd [tcl::mathop::+ {*}$phase]
        dict lappend weights egal [tcl::mathop::+ {*}$phase]
        dict lappend weights vdd_capture [tcl::mathop::+ {*}[lmap name $egal::pe::outputs {dict get $values $name}]]
    }
    set result [dict create]
    foreach name $names {
        if {$name eq "egal"} {
            set energies [lmap row $rows {
                tcl::mathop::+ {*}[lmap supply {pc0 pc1 pc2 pc3 vdd} {dict get $row $supply}]
            }]
        } else {
            set energies [lmap row $rows {dict get $row $name}]
        }
        set figures [spread $energies $expected]
        dict set figures correlation [correlation [dict get $weights $name] $energies]
        dict set result $name $figures
    }
    return $result
}

# %NED and %NSD stay empty where Eav is not positive
proc egal::block::spread {energies count} {
    if {[llength $energies] != $count} {
        error "[llength $energies] period energies, expected $count"
    }
    foreach energy $energies {
        if {![egal::spice::is_number $energy]} {
            error "period energy is not a number: '$energy'"
        }
    }
    set mean [expr {[tcl::mathop::+ {*}$energies] / double($count)}]
    if {$mean > 0} {
        return [egal::figures::statistics $energies $count 1]
    }
    return [dict create eav $mean max [tcl::mathfunc::max {*}$energies] \
        min [tcl::mathfunc::min {*}$energies] ned "" nsd ""]
}

# power-clock of the largest |r|
proc egal::block::strongest {figures} {
    set best ""
    foreach supply {pc0 pc1 pc2 pc3} {
        if {![dict exists $figures $supply]} {
            error "no figures for $supply"
        }
        set value [expr {abs([dict get $figures $supply correlation])}]
        if {$best eq "" || $value > $top} {
            set best $supply
            set top $value
        }
    }
    return $best
}

#-----------------------------------------------------------------------
# Chunk runs
#-----------------------------------------------------------------------

# Run the chunks given as {deck text folder}, at most jobs at a time. A
# chunk whose deck is unchanged, with changed unset and a log that
# reached the deck's end, keeps its log. Returns the logs in order.
proc egal::block::run_chunks {chunks jobs changed} {
    set runs [lmap chunk $chunks {
        lassign $chunk deck text folder
        list [file tail $folder] $deck $text $folder $changed
    }]
    lassign [egal::spice::run_kept $runs $jobs "block bench"] logs kept
    if {$kept > 0} {
        puts "[llength $chunks] chunks, $kept with their logs kept from an earlier run of the same deck"
    }
    return $logs
}

#-----------------------------------------------------------------------
# Second measurement and planted case
#-----------------------------------------------------------------------

# figures file of this bench
proc egal::block::read_figures {path} {
    variable supplies
    set text [egal::spice::read_text $path "figures file"]
    set figures [dict create]
    foreach line [split $text \n] {
        if {[llength $line] != 5 || [lindex $line 0] ni [list {*}$supplies egal]} {
            continue
        }
        lassign $line supply eav ned nsd correlation
        foreach value [list $eav $ned $nsd $correlation] key {eav ned nsd correlation} {
            if {![egal::spice::is_number $value] && !($value eq "n/a" && $key in {ned nsd})} {
                error "$path: $supply has '$value' where a number belongs"
            }
        }
        if {[dict exists $figures $supply]} {
            error "$path: $supply is listed twice"
        }
        dict set figures $supply [dict create eav $eav ned $ned nsd $nsd correlation $correlation]
    }
    foreach supply [list {*}$supplies egal] {
        if {![dict exists $figures $supply]} {
            error "$path: no figures for $supply"
        }
    }
    return $figures
}

# planted case: equal is a miss
proc egal::block::raised {base planted supply} {
    set before [dict get [read_figures $base] $supply correlation]
    set after [dict get [read_figures $planted] $supply correlation]
    if {$after <= $before} {
        error [format "the planted load leaves %s's correlation at %+.4f against %+.4f" $supply $after $before]
    }
    return [format "block bench: the planted load raises %s's correlation from %+.4f to %+.4f" \
        $supply $before $after]
}

# Eav of each phase's power-clock against the sum of the Eav of its gates
# in the per-gate bench, and the egal cells' total against all gates. The
# per-gate bench counts the energy that a gate draws from every
# power-clock and VDD, the block bench a phase's own source, so a share
# of the coupling to other phases moves between the two. A row named in
# listed is a listed miss: its miss is reported and does not count, and
# a listed row that comes inside the tolerance counts as a miss, so that
# the list is kept true. Returns the report and the count of misses.
proc egal::block::compare {figures gates {listed {}}} {
    variable tolerance
    set sums {0 0 0 0}
    set counts {0 0 0 0}
    foreach gate $gates {
        set phase [dict get $gate phase]
        lset sums $phase [expr {[lindex $sums $phase] + [dict get $gate eav]}]
        lset counts $phase [expr {[lindex $counts $phase] + 1}]
    }
    set rows {}
    set total 0.0
    for {set k 0} {$k < 4} {incr k} {
        if {[lindex $counts $k] == 0} {
            error "no gate on PC$k in the per-gate figures"
        }
        set block [dict get $figures pc$k eav]
        set total [expr {$total + $block}]
        lappend rows [list PC$k [lindex $counts $k] $block [lindex $sums $k]]
    }
    lappend rows [list total [tcl::mathop::+ {*}$counts] \
        [expr {$total + [dict get $figures vdd eav]}] [tcl::mathop::+ {*}$sums]]
    foreach name $listed {
        if {$name ni [lmap row $rows {lindex $row 0}]} {
            error "listed miss '$name' is not a row of the comparison"
        }
    }
    set misses 0
    set limit [expr {round(100 * $tolerance)}]
    set lines [list [format "%-6s %-6s %-14s %-14s %s" phase gates block_eav_fJ gates_sum_fJ ratio]]
    foreach row $rows {
        lassign $row name count block sum
        set ratio [expr {$block / $sum}]
        set outside [expr {abs($ratio - 1) > $tolerance}]
        set flag ""
        if {$outside && $name in $listed} {
            set flag "  listed miss, outside $limit %"
        } elseif {$outside} {
            set flag "  miss, outside $limit %"
            incr misses
        } elseif {$name in $listed} {
            set flag "  listed as a miss but inside $limit %"
            incr misses
        }
        lappend lines [format "%-6s %-6d %-14.4f %-14.4f %.4f%s" $name $count $block $sum $ratio $flag]
    }
    return [list [join $lines \n] $misses]
}

# per-gate bench's gates.txt
proc egal::block::read_gates {path} {
    set text [egal::spice::read_text $path "per-gate figures file"]
    set gates {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq "" || [lindex $line 0] eq "gate"} {
            continue
        }
        if {[llength $line] != 7 || ![regexp {^PC([0-3])$} [lindex $line 2] -> phase]
            || ![egal::spice::is_number [lindex $line 3]]} {
            error "$path line $number: expected gate cell PCk eav ned nsd errors: '$line'"
        }
        lappend gates [dict create gate [lindex $line 0] phase $phase eav [lindex $line 3]]
    }
    if {[llength $gates] == 0} {
        error "$path: no gates"
    }
    return $gates
}

#-----------------------------------------------------------------------
# Arguments
#-----------------------------------------------------------------------

proc egal::block::settings {argv} {
    set root $egal::spice::root
    return [options $argv block_bench.tcl [dict create \
        netlist [file join $root build block pe.spice] \
        verilog [file join $root block pe.v] \
        dir [file join $root build block bench]]]
}

# Options of a chunked bench: the corner, the vectors and their chunks,
# and the paths given
proc egal::block::options {argv script paths} {
    set options [dict merge [dict create process tt temp 27 vdd 1.2 freq 10 steps 800 \
        vectors 256 chunks 8 jobs "" seed 1] $paths]
    if {[llength $argv] % 2} {
        error "usage: $script ?-option value ...?, options -[join [dict keys $options] {, -}]"
    }
    foreach {key value} $argv {
        set name [string range $key 1 end]
        if {[string index $key 0] ne "-" || ![dict exists $options $name]} {
            error "unknown option '$key', expected one of -[join [dict keys $options] {, -}]"
        }
        dict set options $name $value
    }
    return [egal::bench::check_options $options]
}

# run time and peak size of an ngspice run, from its rusage lines
proc egal::block::usage {text} {
    if {![regexp {Total elapsed time \(seconds\) = ([0-9.eE+-]+)} $text -> seconds]} {
        error "the log gives no elapsed time (rusage)"
    }
    if {![regexp {Maximum ngspice program size = +([0-9.eE+-]+) MB} $text -> size]} {
        error "the log gives no peak program size (rusage)"
    }
    return [dict create seconds $seconds megabytes $size]
}

# periods of every chunk's log, by the bench's proc, and a table of
# each chunk's run time and peak size
proc egal::block::collect {chunks logs reader level} {
    set rows {}
    set lines [list [format "%-6s %-7s %-7s %-8s %-9s" chunk first periods seconds peak_MB]]
    set index 0
    foreach chunk $chunks log $logs {
        set result [{*}$reader $log [dict get $chunk numbers] $level]
        lappend rows {*}[dict get $result rows]
        lappend lines [format "%-6d %-7d %-7d %-8.1f %-9.1f" $index [dict get $chunk first] \
            [llength [dict get $result rows]] [dict get $result seconds] [dict get $result megabytes]]
        incr index
    }
    return [list $rows [join $lines \n]]
}

#-----------------------------------------------------------------------
# Run
#-----------------------------------------------------------------------

proc egal::block::main {argv} {
    variable supplies
    variable subckt
    set options [settings $argv]
    set folder [file normalize [dict get $options dir]]
    file mkdir $folder
    set level [dict get $options vdd]
    set structure [structure [dict get $options verilog]]

    lassign [split_supply [egal::spice::read_netlist [dict get $options netlist]] $structure] text moved
    set netlist [file join $folder block.spice]
    set changed [egal::spice::update $netlist "* $subckt from [dict get $options netlist],\
        capture row's VDD on VDD_CAPTURE (block_bench.tcl)\n$text"]
    set ports [egal::bench::ports $netlist $subckt]
    # a new corner reruns every chunk
    set before ""
    if {[file isfile [file join $folder header.spice]]} {
        set before [egal::spice::read_text [file join $folder header.spice] "model header"]
    }
    set header [egal::spice::header [dict get $options process] [dict get $options temp] $level $folder]
    if {[egal::spice::read_text $header "model header"] ne $before} {
        set changed 1
    }

    set chunks [chunks [egal::pe::order [dict get $options seed]] [dict get $options vectors] \
        [dict get $options chunks]]
    set runs {}
    set index 0
    foreach chunk $chunks {
        set place [file join $folder chunk$index]
        lappend runs [list [file join $place block.sp] [deck [dict create header $header \
            netlist $netlist ports $ports level $level frequency [dict get $options freq] \
            steps [dict get $options steps] numbers [dict get $chunk numbers]]] $place]
        incr index
    }
    puts "block bench: [llength $chunks] chunks of\
        [expr {[dict get $options vectors] / [llength $chunks]}] vectors, [dict get $options jobs] at a time,\
        $moved lines on the capture row's VDD"
    set logs [run_chunks $runs [dict get $options jobs] $changed]

    lassign [collect $chunks $logs egal::block::periods $level] rows lines
    set errors [tcl::mathop::+ {*}[lmap row $rows {dict get $row errors}]]
    set figures [figures $rows $structure [dict get $options vectors]]

    # every period
    set handle [open [file join $folder periods.txt] w]
    puts $handle "# energy of each period in fJ: a power-clock over its phase's period,\
        the egal cells' VDD over PC0's, the capture row's over PC3's"
    puts $handle [format "%-7s %-10s %-10s %-10s %-10s %-10s %-12s %s" vector {*}$supplies errors]
    foreach row $rows {
        puts $handle [format "%-7d %-10.4f %-10.4f %-10.4f %-10.4f %-10.4f %-12.4f %d" \
            [dict get $row vector] {*}[lmap supply $supplies {dict get $row $supply}] [dict get $row errors]]
    }
    close $handle

    # figures and run times
    set table [list [format "%-12s %-10s %-9s %-9s %s" supply eav_fJ ned_pct nsd_pct correlation]]
    foreach name [list {*}$supplies egal] {
        set spread [lmap key {ned nsd} {
            set value [dict get $figures $name $key]
            if {$value eq ""} {
                string cat n/a
            } else {
                format %.3f $value
            }
        }]
        lappend table [format "%-12s %-10.4f %-9s %-9s %+.4f" $name [dict get $figures $name eav] \
            {*}$spread [dict get $figures $name correlation]]
    }
    set handle [open [file join $folder figures.txt] w]
    puts $handle "# block bench: [dict get $options process], [dict get $options temp] C,\
        [dict get $options freq] MHz, [dict get $options vectors] vectors (seed [dict get $options seed]),\
        T/[dict get $options steps]; egal is the sum of the four power-clocks and the egal cells' VDD"
    puts $handle [join $table \n]
    puts $handle ""
    puts $handle $lines
    close $handle
    puts [join [lmap line $table {string cat "block bench: " $line}] \n]
    puts "block bench: strongest correlation on [strongest $figures]"
    puts "block bench: $errors output samples off their rail"
    if {$errors > 0} {
        error "$errors output samples off their rail (see [file join $folder periods.txt])"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    switch -- [lindex $argv 0] {
        raised {
            set command {egal::block::raised {*}[lrange $argv 1 end]}
            if {[llength $argv] != 4} {
                set command {error "usage: block_bench.tcl raised BASE PLANTED SUPPLY"}
            }
        }
        compare {
            set command {
                lassign [egal::block::compare [egal::block::read_figures [lindex $argv 1]] \
                    [egal::block::read_gates [lindex $argv 2]] [lindex $argv 3]] text misses
                puts $text
                if {$misses > 0} {
                    error "$misses of 5 rows miss the comparison"
                }
            }
            if {[llength $argv] ni {3 4}} {
                set command {error "usage: block_bench.tcl compare FIGURES GATES ?LISTED?"}
            }
        }
        default {
            set command {egal::block::main $argv}
        }
    }
    if {[catch $command message]} {
        puts stderr "block_bench.tcl: $message"
        exit 1
    }
    if {$message ne ""} {
        puts $message
    }
}
