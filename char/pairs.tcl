#=======================================================================
# pairs.tcl    rail capacitance of the routed block's dual-rail pairs
#=======================================================================

namespace eval egal::pairs {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    # bench loads by lag of a power-clock behind the driver's own phase
    variable lags {own next opposite previous}
    # per-pair limits of the rail balance (F)
    variable ground_limit 0.25e-15
    variable coupling_limit 0.02e-15
    # largest difference of a pair's coupling to the power-clock nets of
    # the other phases themselves (F)
    variable foreign_limit 0.5e-15
    # design target of a gate: predicted imbalance at most this share of
    # its Eav (%), of which the receiving pins at most pin_limit
    variable share_limit 1.0
    variable pin_limit 0.25
    # fill cells hold metal that is tied to nothing
    variable floating {FILLER_*/*}
}
source [file join $egal::pairs::here spice.tcl]
source [file join $egal::pairs::here capacitance.tcl]
source [file join $egal::pairs::here shapes.tcl]

#-----------------------------------------------------------------------
# Structural netlist
#-----------------------------------------------------------------------

# Returns a dict: inputs (block input ports) and instances, each
# {cell CELL pins {PIN NET ...}}.
proc egal::pairs::read_verilog {path} {
    if {![file isfile $path]} {
        error "$path: no such netlist"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    regsub -all {//[^\n]*} $text "" text
    regsub -all {/\*.*?\*/} $text "" text
    if {![regexp {\mmodule\s+\w+\s*\((.*?)\);(.*)\mendmodule} $text -> header body]} {
        error "$path: no module"
    }

    set inputs {}
    foreach {all names} [regexp -all -inline {\minput\s+([^;]*);} $body] {
        foreach name [split $names ,] {
            lappend inputs [string trim $name]
        }
    }

    set instances [dict create]
    foreach statement [split $body ";"] {
        set statement [string trim $statement]
        if {$statement eq "" || [regexp {^(input|output|wire|inout)\M} $statement]} {
            continue
        }
        if {![regexp {^(\w+)\s+(\w+)\s*\((.*)\)$} $statement -> cell name connections]} {
            error "$path: statement not understood: '[string range $statement 0 60]'"
        }
        set pins [dict create]
        foreach {all pin net} [regexp -all -inline {\.(\w+)\s*\(\s*(\w+)\s*\)} $connections] {
            dict set pins $pin $net
        }
        if {[dict size $pins] == 0} {
            error "$path: instance $name has no named connections"
        }
        if {[dict exists $instances $name]} {
            error "$path: instance $name is declared twice"
        }
        dict set instances $name [dict create cell $cell pins $pins]
    }
    if {[dict size $instances] == 0} {
        error "$path: no instances"
    }
    return [dict create inputs $inputs instances $instances]
}

proc egal::pairs::is_egal {cell} {
    return [string match egal_* $cell]
}

# phase of an egal instance, from the power-clock on its PC pin
proc egal::pairs::phase {instance name} {
    set pins [dict get $instance pins]
    if {![dict exists $pins PC] || ![regexp {^PC([0-3])$} [dict get $pins PC] -> phase]} {
        error "egal instance $name has no PC0 to PC3 on its PC pin"
    }
    return $phase
}

# Dual-rail pairs of the block: every egal output pair, driven by its
# instance in its phase, and every block input pair, which the element
# before drives on PC3. Each is {true complement driver phase}.
proc egal::pairs::pairs {verilog} {
    set found {}
    set seen [dict create]
    dict for {name instance} [dict get $verilog instances] {
        if {![is_egal [dict get $instance cell]]} {
            continue
        }
        set pins [dict get $instance pins]
        set phase [phase $instance $name]
        dict for {pin net} $pins {
            if {$pin in {PC VDD VSS} || [string match *_N $pin]} {
                continue
            }
            if {![dict exists $pins ${pin}_N]} {
                error "egal instance $name has pin $pin without ${pin}_N"
            }
            set complement [dict get $pins ${pin}_N]
            if {$pin eq "Y"} {
                set pair [list $net $complement $name $phase]
            } elseif {$net in [dict get $verilog inputs]} {
                if {$complement ni [dict get $verilog inputs]} {
                    error "block input $net is paired with $complement, which is not a block input"
                }
                set pair [list $net $complement "" 3]
            } else {
                continue
            }
            foreach rail [lrange $pair 0 1] {
                if {[dict exists $seen $rail] && [dict get $seen $rail] ne $pair} {
                    error "net $rail belongs to two pairs"
                }
                dict set seen $rail $pair
            }
            if {$pair ni $found} {
                lappend found $pair
            }
        }
    }
    if {[llength $found] == 0} {
        error "the block has no dual-rail pair"
    }
    return $found
}

# {instance pin} of every input pin on a net, outputs and PC left out
proc egal::pairs::receivers {verilog net} {
    set found {}
    dict for {name instance} [dict get $verilog instances] {
        dict for {pin connected} [dict get $instance pins] {
            if {$connected eq $net && $pin ni {Y Y_N PC VDD VSS}} {
                lappend found [list $name $pin]
            }
        }
    }
    return $found
}

#-----------------------------------------------------------------------
# Cells on their own
#-----------------------------------------------------------------------

# farads from each port of a cell's own extraction to each neighbour
proc egal::pairs::cell_capacitance {path} {
    set netlist [egal::capacitance::read_netlist $path]
    set sums [dict create]
    foreach port [dict get $netlist ports] {
        dict set sums $port [dict create]
    }
    foreach capacitor [dict get $netlist capacitors] {
        lassign $capacitor first second farads
        foreach {from to} [list $first $second $second $first] {
            if {[dict exists $sums $from]} {
                dict set sums $from $to [expr {[Value $sums $from $to] + $farads}]
            }
        }
    }
    return [dict create cell [dict get $netlist cell] ports [dict get $netlist ports] sums $sums]
}

proc egal::pairs::Value {dictionary args} {
    return [expr {[dict exists $dictionary {*}$args] ? [dict get $dictionary {*}$args] : 0.0}]
}

# total of one port's own wiring capacitance
proc egal::pairs::wiring {capacitance port} {
    if {![dict exists $capacitance sums $port]} {
        error "cell [dict get $capacitance cell] has no port $port"
    }
    set total 0.0
    dict for {neighbour farads} [dict get $capacitance sums $port] {
        set total [expr {$total + $farads}]
    }
    return $total
}

# capacitance of one input pin of a cell in a Liberty file (F)
proc egal::pairs::liberty_pin {path cell pin} {
    variable libraries
    if {![info exists libraries($path)]} {
        if {![file isfile $path]} {
            error "$path: no such Liberty file"
        }
        set handle [open $path]
        set libraries($path) [read $handle]
        close $handle
        if {![regexp {capacitive_load_unit\s*\(\s*1\s*,\s*pf\s*\)} $libraries($path)]} {
            error "$path: capacitive_load_unit is not (1,pf)"
        }
    }
    set text $libraries($path)
    set start [string first "cell ($cell)" $text]
    if {$start < 0} {
        set start [string first "cell (\"$cell\")" $text]
    }
    if {$start < 0} {
        error "$path: no cell $cell"
    }
    set next [string first "\n  cell (" $text [expr {$start + 1}]]
    set body [string range $text $start [expr {$next < 0 ? "end" : $next}]]
    if {![regexp "pin \\(\"?$pin\"?\\) \\{(.*?)\\n    \\}" $body -> block]} {
        error "$path: cell $cell has no pin $pin"
    }
    if {![regexp {\n\s*capacitance\s*:\s*([^;]+);} $block -> value] || ![egal::spice::is_number $value]} {
        error "$path: pin $pin of cell $cell has no capacitance"
    }
    return [expr {$value * 1e-12}]
}

# Loads of the input pins that a rail drives (F), by kind: device, the
# pins' device parts (the Liberty capacitance less the pin's own wiring),
# which the rail's components hold as pins; ground, the device parts and
# the pins' own wiring to anything but a power-clock; and each lag, the
# pins' own wiring to the receiver's power-clock, by the lag of the
# receiver's phase behind phase, the driver's (next in a block whose
# egal cells drive the phase after theirs). A kit cell has no
# power-clock, so all its pins' wiring is ground. own is cell -> its own
# extraction as cell_capacitance gives it.
proc egal::pairs::pin_loads {verilog rail phase own egal_lib kit_lib} {
    variable lags
    set instances [dict get $verilog instances]
    set loads [dict create device 0.0 ground 0.0]
    foreach lag $lags {
        dict set loads $lag 0.0
    }
    foreach receiver [receivers $verilog $rail] {
        lassign $receiver name pin
        set cell [dict get $instances $name cell]
        if {![dict exists $own $cell]} {
            error "no own extraction of cell $cell"
        }
        set capacitance [dict get $own $cell]
        set library [expr {[is_egal $cell] ? $egal_lib : $kit_lib}]
        set wiring [wiring $capacitance $pin]
        set device [expr {[liberty_pin $library $cell $pin] - $wiring}]
        if {$device <= 0} {
            error "pin $pin of $cell has no more capacitance in its Liberty than in its wiring"
        }
        set to_pc 0.0
        if {[is_egal $cell]} {
            set lag [lindex $lags [expr {([phase [dict get $instances $name] $name] - $phase) % 4}]]
            set to_pc [Value [dict get $capacitance sums] $pin PC]
            dict set loads $lag [expr {[dict get $loads $lag] + $to_pc}]
        }
        dict set loads device [expr {[dict get $loads device] + $device}]
        dict set loads ground [expr {[dict get $loads ground] + $device + $wiring - $to_pc}]
    }
    return $loads
}

#-----------------------------------------------------------------------
# Sensitivities
#-----------------------------------------------------------------------

# cell -> load -> {a b eav}: a and b in fJ a fF, eav of the run in fJ
proc egal::pairs::read_sensitivity {path} {
    variable lags
    if {![file isfile $path]} {
        error "$path: no such sensitivity table"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set table [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[llength $line] != 7} {
            error "$path line $number: expected cell load a_fj b_fj ned_pct eav_fj hand_fj: '$line'"
        }
        lassign $line cell load a b ned eav hand
        if {$load ni [list baseline ground {*}$lags]} {
            error "$path line $number: unknown load '$load'"
        }
        foreach value [list $a $b $ned $eav] {
            if {![egal::spice::is_number $value]} {
                error "$path line $number: '$value' is not a number"
            }
        }
        if {[dict exists $table $cell $load]} {
            error "$path line $number: a second row for $cell $load"
        }
        dict set table $cell $load [list $a $b $eav]
    }
    foreach cell [dict keys $table] {
        foreach load [list baseline ground {*}$lags] {
            if {![dict exists $table $cell $load]} {
                error "$path: cell $cell has no row for load $load"
            }
        }
    }
    if {[dict size $table] == 0} {
        error "$path: no rows"
    }
    return $table
}

# %NED that the sensitivities predict from the differences of the bench
# loads (Y less Y_N, in F): the in-period and carried parts each move
# the spread of the cycle energies whatever their signs.
proc egal::pairs::predict {sensitivity cell loads} {
    if {![dict exists $sensitivity $cell]} {
        error "no sensitivity of cell $cell"
    }
    set within 0.0
    set carried 0.0
    foreach {load difference} [bench_differences $loads] {
        lassign [dict get $sensitivity $cell $load] a b
        set within [expr {$within + $a * $difference * 1e15}]
        set carried [expr {$carried + $b * $difference * 1e15}]
    }
    set eav [lindex [dict get $sensitivity $cell baseline] 2]
    if {$eav <= 0} {
        error "cell $cell has no positive baseline energy"
    }
    return [expr {100.0 * (abs($within) + abs($carried)) / $eav}]
}

# differences of the bench loads, Y less Y_N (F): load -> difference,
# for ground and each lag
proc egal::pairs::bench_differences {loads} {
    variable lags
    set differences [dict create ground [expr {[dict get $loads y] - [dict get $loads y_n]}]]
    foreach lag $lags y [dict get $loads y_pc] y_n [dict get $loads y_n_pc] {
        dict set differences $lag [expr {$y - $y_n}]
    }
    return $differences
}

# Imbalance as a share of the cell's Eav (%) that the sensitivities give
# for differences (load -> F, true less complement, for ground and each
# lag): each difference k moves the cycle energies by up to
# (|a_k| + |b_k|) |difference_k|, whatever its sign and the others'.
proc egal::pairs::share {sensitivity cell differences} {
    variable lags
    if {![dict exists $sensitivity $cell]} {
        error "no sensitivity of cell $cell"
    }
    set sum 0.0
    foreach load [list ground {*}$lags] {
        if {![dict exists $differences $load]} {
            error "no difference for load $load"
        }
        lassign [dict get $sensitivity $cell $load] a b
        set sum [expr {$sum + (abs($a) + abs($b)) * abs([dict get $differences $load]) * 1e15}]
    }
    set eav [lindex [dict get $sensitivity $cell baseline] 2]
    if {$eav <= 0} {
        error "cell $cell has no positive baseline energy"
    }
    return [expr {100.0 * $sum / $eav}]
}

# The parts of a gate past the design target: "share" when its predicted
# imbalance (% of Eav) is past share_limit, "pins" when the part of its
# receiving pins is past pin_limit. A share must pass its limit by more
# than 1e-9 %, far below the figures printed, so that the rounding of
# sums of farads held as doubles does not decide a share on its limit.
proc egal::pairs::target {share pins} {
    variable share_limit
    variable pin_limit
    set past {}
    if {$share > $share_limit + 1e-9} {
        lappend past share
    }
    if {$pins > $pin_limit + 1e-9} {
        lappend past pins
    }
    return $past
}

#-----------------------------------------------------------------------
# Rails in the block
#-----------------------------------------------------------------------

# Class of a net seen from a rail: {kind detail}, where kind is supply,
# pc, rail, partner, own, internal, static or fill.
proc egal::pairs::classify {context net} {
    dict with context {}
    if {$net in {VSS VDD}} {
        return [list supply $net]
    }
    if {[regexp {^PC([0-3])$} $net -> phase]} {
        return [list pc $phase]
    }
    if {$net eq $partner} {
        return [list partner $net]
    }
    if {[dict exists $phases $net]} {
        return [list rail $net]
    }
    if {[regexp {^([^/]+)/} $net -> owner]} {
        if {[string match FILLER_* $owner]} {
            return [list fill $owner]
        }
        if {$owner eq $driver} {
            return [list own $net]
        }
        if {![dict exists $instances $owner]} {
            error "net $net lies in $owner, which is no instance of the block"
        }
        set instance [dict get $instances $owner]
        if {[is_egal [dict get $instance cell]]} {
            return [list internal [phase $instance $owner]]
        }
        return [list static $owner]
    }
    if {[dict exists $wires $net]} {
        return [list static $net]
    }
    error "net $net is neither a supply, a power-clock, a rail nor a net of the block"
}

# Components of one rail in F: VSS, VDD, PC0 to PC3, rail:NET for each
# neighbouring rail, partner, own, internal:PHASE, static, fill, pins.
proc egal::pairs::components {context rail couplings pins} {
    set parts [dict create VSS 0.0 VDD 0.0 PC0 0.0 PC1 0.0 PC2 0.0 PC3 0.0 partner 0.0 \
        own 0.0 internal:0 0.0 internal:1 0.0 internal:2 0.0 internal:3 0.0 \
        static 0.0 fill 0.0 pins $pins]
    foreach {net farads} $couplings {
        lassign [classify $context $net] kind detail
        switch -- $kind {
            supply   {set key $detail}
            pc       {set key PC$detail}
            rail     {set key rail:$detail}
            internal {set key internal:$detail}
            default  {set key $kind}
        }
        dict set parts $key [expr {[Value $parts $key] + $farads}]
    }
    return $parts
}

# neighbours of every net, summed: net -> {neighbour farads ...}
proc egal::pairs::couplings {flat} {
    set sums [dict create]
    foreach capacitor [dict get $flat capacitors] {
        lassign $capacitor first second farads
        dict set sums $first $second [expr {[Value $sums $first $second] + $farads}]
        dict set sums $second $first [expr {[Value $sums $second $first] + $farads}]
    }
    return $sums
}

# the grounded part of a rail: supplies, static nets, fill and pins
proc egal::pairs::grounded {part} {
    return [expr {[dict get $part VSS] + [dict get $part VDD] + [dict get $part static] \
        + [dict get $part fill] + [dict get $part pins]}]
}

# phase -> the rail's coupling to other rails and to other cells' inner
# nodes of that phase
proc egal::pairs::others {part phases} {
    set others [dict create 0 0.0 1 0.0 2 0.0 3 0.0]
    dict for {name farads} $part {
        if {[regexp {^rail:(.*)$} $name -> net]} {
            set target [dict get $phases $net]
        } elseif {![regexp {^internal:(.*)$} $name -> target]} {
            continue
        }
        dict set others $target [expr {[dict get $others $target] + $farads}]
    }
    return $others
}

# Loads of the energy bench for a driver's output pair (F), from the
# rails' components less what the driver's own extraction already holds.
# With neighbours "pc", a neighbouring rail or another cell's inner node
# counts as the power-clock of its phase, and the driver's inputs are
# rails of the phase before; with "ground", they count as ground.
proc egal::pairs::bench_loads {parts phase phases capacitance pins_of {neighbours pc}} {
    variable lags
    if {$neighbours ni {pc ground}} {
        error "neighbours must be pc or ground, got '$neighbours'"
    }
    set loads [dict create]
    foreach rail {Y Y_N} key {y y_n} {
        set part [dict get $parts $rail]
        set own [dict get $capacitance sums $rail]
        set ground [expr {[grounded $part] - [Value $own VSS] - [Value $own VDD]}]
        set inputs 0.0
        foreach pin $pins_of {
            set inputs [expr {$inputs + [Value $own $pin]}]
        }
        set others [others $part $phases]
        if {$neighbours eq "ground"} {
            dict for {target farads} $others {
                set ground [expr {$ground + $farads}]
            }
            set ground [expr {$ground - $inputs}]
        }
        set coupling {}
        foreach lag $lags {
            set offset [lsearch -exact $lags $lag]
            set target [expr {($phase + $offset) % 4}]
            set sum [dict get $part PC$target]
            if {$neighbours eq "pc"} {
                set sum [expr {$sum + [dict get $others $target]}]
                if {$lag eq "previous"} {
                    set sum [expr {$sum - $inputs}]
                }
            }
            if {$lag eq "own"} {
                set sum [expr {$sum - [Value $own PC]}]
            }
            lappend coupling $sum
        }
        dict set loads $key $ground
        dict set loads ${key}_pc $coupling
    }
    set cross [expr {[dict get $parts Y partner] - [Value [dict get $capacitance sums Y] Y_N]}]
    dict set loads cross $cross
    return $loads
}

#-----------------------------------------------------------------------
# Analysis
#-----------------------------------------------------------------------

# Every pair of the block with its rails' components, their coupling by
# lag, the loads of their receiving pins and, with the routed shapes, the
# PC stripes that each rail crosses and the PC landings that it passes; for an
# output pair, the bench loads, the predicted %NED and the imbalance
# shares. options: flat verilog cells (folder of the cells' own
# extractions) egal_lib kit_lib sensitivity (a table, or "" to predict
# nothing), neighbours (pc or ground, as egal::pairs::bench_loads takes
# it; pc if not given), shapes (the file that block/checks.tcl writes,
# or "" or not given for no geometry), and with shapes magic_tech
# (Magic's extraction rules, for the coupling halo).
proc egal::pairs::analyse {options} {
    variable lags
    variable floating
    set neighbours pc
    set shapes ""
    set magic_tech ""
    dict with options {}
    set verilog [read_verilog $verilog]
    set instances [dict get $verilog instances]
    set flat [egal::capacitance::read_netlist $flat $floating]
    set sums [couplings $flat]
    set pairs [pairs $verilog]
    set table [expr {$sensitivity eq "" ? "" : [read_sensitivity $sensitivity]}]

    set phases [dict create]
    foreach pair $pairs {
        lassign $pair true complement driver phase
        dict set phases $true $phase
        dict set phases $complement $phase
    }
    set wires [dict create]
    dict for {name instance} $instances {
        dict for {pin net} [dict get $instance pins] {
            if {![dict exists $phases $net] && $net ni {PC0 PC1 PC2 PC3 VDD VSS}} {
                dict set wires $net 1
            }
        }
    }

    # the own extractions of the drivers and receivers of rails
    set own [dict create]
    foreach pair $pairs {
        set names [lindex $pair 2]
        foreach rail [lrange $pair 0 1] {
            lappend names {*}[lmap receiver [receivers $verilog $rail] {lindex $receiver 0}]
        }
        foreach name $names {
            set cell [dict get $instances $name cell]
            if {![dict exists $own $cell]} {
                dict set own $cell [cell_capacitance [file join $cells $cell.spice]]
            }
        }
    }

    # the power-clock wiring of the routed block, and Magic's halo
    if {$shapes ne ""} {
        if {$magic_tech eq ""} {
            error "routed shapes need Magic's extraction rules"
        }
        set halo [egal::shapes::sidehalo $magic_tech]
        set design [egal::shapes::read_shapes $shapes]
        set nets {}
        dict for {name instance} $instances {
            if {[is_egal [dict get $instance cell]]} {
                lappend nets PC[phase $instance $name]
            }
        }
        set wiring [egal::shapes::of $design [lsort -unique $nets]]
        set stripes [egal::shapes::stripes $wiring]
        set landings [egal::shapes::landings $wiring]
        if {[llength $stripes] == 0} {
            error "$shapes: the power-clocks have no stripe"
        }
    }

    set results {}
    foreach pair $pairs {
        lassign $pair true complement driver phase
        set parts [dict create]
        set pins [dict create]
        set geometry [dict create]
        foreach rail [list $true $complement] other [list $complement $true] {
            if {![dict exists $sums $rail]} {
                error "net $rail is not in the extracted block"
            }
            dict set pins $rail [pin_loads $verilog $rail $phase $own $egal_lib $kit_lib]
            set context [dict create partner $other phases $phases driver $driver \
                instances $instances wires $wires]
            dict set parts $rail [components $context $rail [dict get $sums $rail] \
                [dict get $pins $rail device]]
            if {$shapes ne ""} {
                set segments [egal::shapes::of $design [list $rail]]
                lassign [egal::shapes::passed $segments $landings $halo] passed nearest
                dict set geometry $rail [dict create crossings [egal::shapes::crossings $segments $stripes] \
                    landings $passed nearest $nearest]
            }
        }
        set result [dict create true $true complement $complement driver $driver phase $phase \
            parts $parts seen [seen $parts $true $complement $phase $phases] \
            by_lag [by_lag $parts $true $complement $phase $phases] pins $pins]
        if {$shapes ne ""} {
            dict set result geometry $geometry
            dict set result halo $halo
        }

        if {$driver ne ""} {
            set cell [dict get $instances $driver cell]
            set inputs {}
            foreach pin [dict keys [dict get $instances $driver pins]] {
                if {$pin ni {Y Y_N PC VDD VSS}} {
                    lappend inputs $pin
                }
            }
            set loads [bench_loads [dict create Y [dict get $parts $true] Y_N [dict get $parts $complement]] \
                $phase $phases [dict get $own $cell] $inputs $neighbours]
            dict set result cell $cell
            dict set result loads $loads
            if {$table ne ""} {
                dict set result predicted [predict $table $cell $loads]
                dict set result share [share $table $cell [bench_differences $loads]]
                dict set result pin_share [share $table $cell [pin_differences $result]]
                dict set result target [target [dict get $result share] [dict get $result pin_share]]
            }
        }
        lappend results $result
    }
    return $results
}

# A rail as its pair's phase sees it (F): ground (supplies, static nets,
# fill and pins) and each power-clock by lag, with the rails and inner
# nodes of that phase counted as its power-clock.
proc egal::pairs::seen {parts true complement phase phases} {
    variable lags
    set split [by_lag $parts $true $complement $phase $phases]
    set seen [dict create]
    foreach rail [list $true $complement] {
        dict set seen $rail ground [grounded [dict get $parts $rail]]
        foreach lag $lags {
            dict set seen $rail $lag [expr {[dict get $split $rail pc $lag] + [dict get $split $rail others $lag]}]
        }
    }
    return $seen
}

# A rail's coupling by lag behind its pair's phase (F), in two parts: pc,
# to the power-clock net of that phase itself, and others, to the rails
# and the other cells' inner nodes of that phase.
# Returns rail -> {pc {lag F ...} others {lag F ...}}.
proc egal::pairs::by_lag {parts true complement phase phases} {
    variable lags
    set split [dict create]
    foreach rail [list $true $complement] {
        set part [dict get $parts $rail]
        set others [others $part $phases]
        foreach lag $lags {
            set target [expr {($phase + [lsearch -exact $lags $lag]) % 4}]
            dict set split $rail pc $lag [dict get $part PC$target]
            dict set split $rail others $lag [dict get $others $target]
        }
    }
    return $split
}

# differences, true rail less complement, of one part (pc or others) of
# the coupling by lag: lag -> F
proc egal::pairs::lag_differences {result part} {
    variable lags
    if {$part ni {pc others}} {
        error "part must be pc or others, got '$part'"
    }
    return [Rails $result by_lag $part $lags]
}

# True rail less complement of one figure of a result, kept as table ->
# rail -> prefix... -> key: key -> difference.
proc egal::pairs::Rails {result table prefix keys} {
    set values [dict get $result $table]
    set true [dict get $result true]
    set complement [dict get $result complement]
    set found [dict create]
    foreach key $keys {
        dict set found $key [expr {[dict get $values $true {*}$prefix $key] \
            - [dict get $values $complement {*}$prefix $key]}]
    }
    return $found
}

# the largest |difference| of a pair's coupling to the power-clock nets
# of the other phases themselves (F)
proc egal::pairs::foreign {result} {
    set differences [lag_differences $result pc]
    set largest 0.0
    foreach lag {next opposite previous} {
        set largest [expr {max($largest, abs([dict get $differences $lag]))}]
    }
    return $largest
}

# differences, true rail less complement, of the loads of the receiving
# pins (F): load -> difference, for ground and each lag
proc egal::pairs::pin_differences {result} {
    variable lags
    return [Rails $result pins {} [list ground {*}$lags]]
}

# differences, true rail less complement, of what a pair's phase sees
proc egal::pairs::differences {result} {
    variable lags
    return [Rails $result seen {} [list ground {*}$lags]]
}

proc egal::pairs::total {part} {
    set sum 0.0
    dict for {key farads} $part {
        set sum [expr {$sum + $farads}]
    }
    return $sum
}

# The count rows with the largest |value| of key, largest first; a tie
# keeps the order given.
proc egal::pairs::worst {rows key count} {
    set indexed {}
    set index 0
    foreach row $rows {
        if {![dict exists $row $key]} {
            error "row [incr index] has no $key"
        }
        set value [dict get $row $key]
        if {![string is double -strict $value]} {
            error "$key is not a number: '$value'"
        }
        lappend indexed [list [expr {abs($value)}] $index $row]
        incr index
    }
    set sorted [lsort -real -decreasing -index 0 [lsort -integer -index 1 $indexed]]
    return [lmap item [lrange $sorted 0 [expr {$count - 1}]] {lindex $item 2}]
}

# median, upper quartile (nearest rank) and largest of a list of numbers
proc egal::pairs::spread {values} {
    if {[llength $values] == 0} {
        error "no values to spread"
    }
    set sorted [lsort -real $values]
    set count [llength $sorted]
    set quartile [lindex $sorted [expr {int(ceil(0.75 * $count)) - 1}]]
    if {$count % 2} {
        set median [lindex $sorted [expr {$count / 2}]]
    } else {
        set median [expr {([lindex $sorted [expr {$count / 2 - 1}]] + [lindex $sorted [expr {$count / 2}]]) / 2.0}]
    }
    return [list $median $quartile [lindex $sorted end]]
}

#-----------------------------------------------------------------------
# Report
#-----------------------------------------------------------------------

proc egal::pairs::femto {farads} {
    return [egal::capacitance::femto $farads]
}

# one pair's components, true and complement rail with the difference
proc egal::pairs::detail {result} {
    variable lags
    variable share_limit
    variable pin_limit
    set true [dict get $result true]
    set complement [dict get $result complement]
    set parts [dict get $result parts]
    set a [dict get $parts $true]
    set b [dict get $parts $complement]
    set driver [dict get $result driver]
    set who [expr {$driver eq "" ? "block input" : "$driver [dict get $result cell]"}]

    set text "$true / $complement    PC[dict get $result phase], $who  (fF)\n\n"
    append text [format "  %-16s %9s %9s %9s\n" component $true $complement difference]
    set keys {VSS VDD PC0 PC1 PC2 PC3 internal:0 internal:1 internal:2 internal:3}
    set rails {}
    foreach key [lsort -unique [concat [dict keys $a] [dict keys $b]]] {
        if {[string match rail:* $key]} {
            lappend rails [list $key [expr {max([Value $a $key], [Value $b $key])}]]
        }
    }
    foreach item [lsort -real -decreasing -index 1 [lsort -index 0 $rails]] {
        lappend keys [lindex $item 0]
    }
    lappend keys partner pins own static fill
    foreach key $keys {
        set x [Value $a $key]
        set y [Value $b $key]
        if {$x == 0 && $y == 0} {
            continue
        }
        append text [format "  %-16s %9s %9s %9s\n" [string map {rail: {}} $key] \
            [femto $x] [femto $y] [femto [expr {$x - $y}]]]
    }
    set x [total $a]
    set y [total $b]
    append text [format "  %-16s %9s %9s %9s\n" total [femto $x] [femto $y] [femto [expr {$x - $y}]]]

    set seen [dict get $result seen]
    append text "\n  as the pair's phase sees it\n"
    foreach key [list ground {*}$lags] {
        set x [dict get $seen $true $key]
        set y [dict get $seen $complement $key]
        append text [format "  %-16s %9s %9s %9s\n" $key [femto $x] [femto $y] [femto [expr {$x - $y}]]]
    }
    set split [dict get $result by_lag]
    foreach part {pc others} title {
        "the power-clock nets themselves, by lag"
        "rails and other cells' inner nodes, by the lag of their phase"
    } {
        append text "\n  $title\n"
        foreach lag $lags {
            set x [dict get $split $true $part $lag]
            set y [dict get $split $complement $part $lag]
            append text [format "  %-16s %9s %9s %9s\n" $lag [femto $x] [femto $y] [femto [expr {$x - $y}]]]
        }
    }
    if {[dict exists $result geometry]} {
        set geometry [dict get $result geometry]
        append text "\n  power-clock wiring of the routed block\n"
        foreach key {crossings landings} label {"stripes crossed" "landings passed"} {
            set x [dict get $geometry $true $key]
            set y [dict get $geometry $complement $key]
            append text [format "  %-16s %9d %9d %9d\n" $label $x $y [expr {$x - $y}]]
        }
        set nearest {}
        foreach rail [list $true $complement] {
            set gap [dict get $geometry $rail nearest]
            # not by expr, which would give a number back without its zeros
            if {$gap eq ""} {
                lappend nearest -
            } else {
                lappend nearest [format %.3f $gap]
            }
        }
        append text [format "  %-16s %9s %9s   um, within Magic's halo of %s um\n" "nearest landing" \
            {*}$nearest [dict get $result halo]]
    }
    if {[dict exists $result loads]} {
        set loads [dict get $result loads]
        append text "\n  bench loads beyond the cell's own extraction\n"
        append text [format "  %-16s %9s %9s %9s\n" ground [femto [dict get $loads y]] \
            [femto [dict get $loads y_n]] [femto [expr {[dict get $loads y] - [dict get $loads y_n]}]]]
        foreach lag $lags x [dict get $loads y_pc] y [dict get $loads y_n_pc] {
            append text [format "  %-16s %9s %9s %9s\n" $lag [femto $x] [femto $y] [femto [expr {$x - $y}]]]
        }
        append text [format "  %-16s %9s\n" between [femto [dict get $loads cross]]]
        set pins [dict get $result pins]
        append text "\n  receiving pins: device and own wiring, by the load it is on\n"
        foreach key [list ground {*}$lags] {
            set x [dict get $pins $true $key]
            set y [dict get $pins $complement $key]
            append text [format "  %-16s %9s %9s %9s\n" $key [femto $x] [femto $y] [femto [expr {$x - $y}]]]
        }
        if {[dict exists $result predicted]} {
            append text [format "\n  predicted %%NED %.2f\n" [dict get $result predicted]]
            set past [dict get $result target]
            append text [format "  predicted imbalance %.3f %% of Eav, of which the pins %.3f %%\
                (target %s %%, pins %s %%)%s\n" [dict get $result share] [dict get $result pin_share] \
                $share_limit $pin_limit [expr {[llength $past] ? "  PAST TARGET: [join $past ,]" : ""}]]
        }
    }
    return "$text\n"
}

# the parts of a pair past their limits: the grounded difference, and
# the coupling to each power-clock of another phase
proc egal::pairs::over {differences} {
    variable ground_limit
    variable coupling_limit
    set over {}
    if {abs([dict get $differences ground]) > $ground_limit} {
        lappend over ground
    }
    foreach lag {next opposite previous} {
        if {abs([dict get $differences $lag]) > $coupling_limit} {
            lappend over $lag
        }
    }
    return $over
}

# summary of every pair, then the worst ten and the spread
proc egal::pairs::report {results} {
    variable lags
    variable foreign_limit
    variable share_limit
    variable pin_limit
    set columns "%-12s %-10s %-10s %2s %7s %7s %7s %7s %7s %7s %7s %7s %7s %6s %6s %5s %5s %-10s %s"
    set line [format $columns pair driver cell PC true comp ground own next opposite previous NED \
        foreign share pins cross land target over]
    set text "totals of each rail, and differences of the true rail less the complement\
        as the pair's phase sees them (fF); predicted %NED; foreign: the largest |difference|\
        of the coupling to the power-clock nets of the other phases themselves (fF); share and\
        pins: predicted imbalance and its part from the receiving pins (% of Eav); cross and\
        land: PC stripes crossed and PC landings passed, true/complement; target: the parts\
        past the design target\n\n"
    append text "$line\n[string repeat - [string length $line]]\n"
    set outputs {}
    set rows {}
    set gates {}
    foreach result $results {
        set true [dict get $result true]
        set complement [dict get $result complement]
        set parts [dict get $result parts]
        set differences [differences $result]
        set over [over $differences]
        set driver [dict get $result driver]
        set foreign [foreign $result]
        set ned -
        if {[dict exists $result predicted]} {
            set ned [format %.2f [dict get $result predicted]]
        }
        set share "-"
        set pins "-"
        set target "-"
        if {[dict exists $result share]} {
            set share [format %.2f [dict get $result share]]
            set pins [format %.3f [dict get $result pin_share]]
            set past [dict get $result target]
            set target [expr {[llength $past] ? [join $past ,] : "-"}]
        }
        set cross "-"
        set land "-"
        if {[dict exists $result geometry]} {
            set geometry [dict get $result geometry]
            set cross [dict get $geometry $true crossings]/[dict get $geometry $complement crossings]
            set land [dict get $geometry $true landings]/[dict get $geometry $complement landings]
        }
        append text [format "$columns\n" \
            $true [expr {$driver eq "" ? "input" : $driver}] \
            [expr {$driver eq "" ? "-" : [dict get $result cell]}] [dict get $result phase] \
            [femto [total [dict get $parts $true]]] [femto [total [dict get $parts $complement]]] \
            {*}[lmap key [list ground {*}$lags] {femto [dict get $differences $key]}] \
            $ned [femto $foreign] $share $pins $cross $land $target \
            [expr {[llength $over] ? [join $over ,] : "-"}]]
        set row [dict merge $differences [dict create pair $true ned [expr {$ned eq "-" ? 0 : $ned}] \
            foreign $foreign]]
        lappend rows $row
        if {$driver ne ""} {
            lappend outputs $row
            if {$share ne "-"} {
                lappend gates [dict create pair $true driver $driver share [dict get $result share] \
                    pins [dict get $result pin_share] target $target]
            }
        }
    }

    append text "\nworst ten output pairs by predicted %NED\n"
    foreach row [worst $outputs ned 10] {
        append text [format "  %-12s %7s\n" [dict get $row pair] [dict get $row ned]]
    }
    append text "\nworst ten gates by predicted imbalance (% of Eav, of which the pins)\n"
    if {[llength $gates] == 0} {
        append text "  none: no sensitivity table\n"
    }
    foreach row [worst $gates share 10] {
        append text [format "  %-12s %-10s %7.3f %7.3f %s\n" [dict get $row pair] [dict get $row driver] \
            [dict get $row share] [dict get $row pins] [dict get $row target]]
    }
    append text "\nspread over [llength $outputs] output pairs and [expr {[llength $rows] - [llength $outputs]}] input pairs (median, upper quartile, largest)\n"
    foreach {label set} [list "output pairs" $outputs "all pairs" $rows] {
        foreach key [list ground {*}$lags foreign] {
            lassign [spread [lmap row $set {expr {abs([dict get $row $key]) * 1e15}}]] median quartile largest
            append text [format "  %-13s %-16s %7.3f %7.3f %7.3f\n" $label \
                [expr {$key eq "foreign" ? "|foreign PC| fF" : "|$key| fF"}] $median $quartile $largest]
        }
    }
    lassign [spread [lmap row $outputs {dict get $row ned}]] median quartile largest
    append text [format "  %-13s %-16s %7.2f %7.2f %7.2f\n" "output pairs" "predicted %NED" $median $quartile $largest]
    if {[llength $gates] > 0} {
        foreach key {share pins} label {"imbalance % Eav" "pins % Eav"} {
            lassign [spread [lmap row $gates {dict get $row $key}]] median quartile largest
            append text [format "  %-13s %-16s %7.3f %7.3f %7.3f\n" gates $label $median $quartile $largest]
        }
    }

    set above {}
    foreach row $rows {
        if {[dict get $row foreign] > $foreign_limit} {
            lappend above [dict get $row pair]
        }
    }
    append text [format "\npairs whose foreign PC net difference is above %s fF: %d of %d%s\n" \
        [expr {$foreign_limit * 1e15}] [llength $above] [llength $rows] \
        [expr {[llength $above] ? " ([join $above {, }])" : ""}]]
    if {[llength $gates] > 0} {
        set past {}
        foreach row $gates {
            if {[dict get $row target] ne "-"} {
                lappend past [dict get $row pair]
            }
        }
        append text [format "gates past the target (imbalance at most %s %% of Eav, pins at most %s %%):\
            %d of %d%s\n" $share_limit $pin_limit [llength $past] [llength $gates] \
            [expr {[llength $past] ? " ([join $past {, }])" : ""}]]
    }
    return $text
}

# bench loads of every gate, one line each, in fF
proc egal::pairs::loads_text {results} {
    set text "# gate cell phase Y Y_N ground_y ground_y_n {Y to own next opposite previous} {Y_N to ...} between\n"
    foreach result $results {
        if {![dict exists $result loads]} {
            continue
        }
        set loads [dict get $result loads]
        append text [list [dict get $result driver] [dict get $result cell] [dict get $result phase] \
            [dict get $result true] [dict get $result complement] \
            [Femtofarads [dict get $loads y]] [Femtofarads [dict get $loads y_n]] \
            [lmap value [dict get $loads y_pc] {Femtofarads $value}] \
            [lmap value [dict get $loads y_n_pc] {Femtofarads $value}] \
            [Femtofarads [dict get $loads cross]]]\n
    }
    return $text
}

proc egal::pairs::Femtofarads {farads} {
    return [format %.5f [expr {$farads * 1e15}]]
}

#-----------------------------------------------------------------------
# Command line
#-----------------------------------------------------------------------

proc egal::pairs::main {argv} {
    variable root
    set kit [file join [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}] ihp-sg13g2]
    set options [dict create \
        flat        [file join $root build block pe.spice] \
        verilog     [file join $root block pe.v] \
        cells       [file join $root build extracted] \
        egal_lib    [file join $root lib egal_tt_1p20V_27C.lib] \
        kit_lib     [file join $kit libs.ref sg13g2_stdcell lib sg13g2_stdcell_typ_1p20V_25C.lib] \
        sensitivity [file join $root build sensitivity sensitivity.txt] \
        shapes      [file join $root build block shapes.txt] \
        magic_tech  [file join $kit libs.tech magic ihp-sg13g2-extract.tech] \
        report      [file join $root build block pairs.txt] \
        loads       [file join $root build block loads.txt] \
        neighbours  pc]
    if {[llength $argv] % 2} {
        error "usage: pairs.tcl ?-flat FILE? ?-verilog FILE? ?-cells FOLDER? ?-egal_lib FILE?\
            ?-kit_lib FILE? ?-sensitivity FILE? ?-shapes FILE? ?-magic_tech FILE?\
            ?-report FILE? ?-loads FILE? ?-neighbours pc|ground?"
    }
    foreach {key value} $argv {
        set key [string trimleft $key -]
        if {![dict exists $options $key]} {
            error "unknown option -$key, expected one of -[join [dict keys $options] {, -}]"
        }
        dict set options $key $value
    }

    # everything is read and worked out before a file is written
    set results [analyse $options]
    set header "# generated by char/pairs.tcl from [dict get $options flat],\
        neighbouring nets as [expr {[dict get $options neighbours] eq "pc" ? "their phase's PC" : "ground"}]\n"
    if {[dict get $options shapes] eq ""} {
        set text "$header# no routed shapes: no power-clock stripes or landings\n\n"
    } else {
        set text "$header# power-clock wiring from [dict get $options shapes]\n\n"
    }
    append text "[join [lmap result $results {detail $result}] {}][report $results]"
    set loads "$header[loads_text $results]"
    foreach key {report loads} body [list $text $loads] {
        set path [dict get $options $key]
        file mkdir [file dirname $path]
        set handle [open $path.partial w]
        puts -nonewline $handle $body
        close $handle
        file rename -force $path.partial $path
    }
    puts -nonewline [report $results]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {egal::pairs::main $argv} message]} {
        puts stderr "pairs.tcl: $message"
        exit 1
    }
}
