#!/usr/bin/env tclsh
#=======================================================================
# balance.tcl    switch-level balance rules of the evaluation networks
#=======================================================================

namespace eval egal::balance {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]

    # MOS models of the kit that a schematic may use, by kind
    variable models {
        sg13_lv_nmos nmos
        sg13_hv_nmos nmos
        sg13_lv_pmos pmos
        sg13_hv_pmos pmos
    }

    # search limits, devices and vectors
    variable depth  12
    variable visits 200000

    # always-off device
    variable dummy_model  sg13_lv_nmos
    variable dummy_width  0.30e-6
    variable dummy_length 0.13e-6
}
source [file join $egal::balance::here spice.tcl]
source [file join $egal::balance::here cells.tcl]

#-----------------------------------------------------------------------
# Values
#-----------------------------------------------------------------------

# least and greatest of a non-empty list of integers
proc egal::balance::spread {values} {
    if {[llength $values] == 0} {
        error "no values to compare"
    }
    set least [lindex $values 0]
    set greatest $least
    foreach value [lrange $values 1 end] {
        if {$value < $least} {
            set least $value
        }
        if {$value > $greatest} {
            set greatest $value
        }
    }
    return [list $least $greatest]
}

# input state as its bits, first input first, such as 01
proc egal::balance::label {state count} {
    set bits ""
    for {set k [expr {$count - 1}]} {$k >= 0} {incr k -1} {
        append bits [expr {($state >> $k) & 1}]
    }
    return $bits
}

# "1 (00 10) against 2 (01 11)": each value with its states, least first
proc egal::balance::grouped {values labels} {
    set states [dict create]
    foreach value $values label $labels {
        dict lappend states $value $label
    }
    set parts {}
    foreach value [lsort -integer [dict keys $states]] {
        lappend parts "$value ([dict get $states $value])"
    }
    return [join $parts " against "]
}

#-----------------------------------------------------------------------
# Schematic
#-----------------------------------------------------------------------

# names of the subcircuits in a netlist text, in file order
proc egal::balance::subcircuits {text} {
    set names {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]} {
            lappend names $name
        }
    }
    return $names
}

# One device line as a dict: name drain gate source body model kind w l,
# with w and l in metres. Only w= and l= are understood as parameters.
proc egal::balance::device {line} {
    variable models
    set fields [regexp -all -inline {\S+} $line]
    set name [lindex $fields 0]
    set positional {}
    set parameters [dict create]
    foreach field [lrange $fields 1 end] {
        if {[string first = $field] < 0} {
            if {[dict size $parameters]} {
                error "device $name: '$field' after its parameters"
            }
            lappend positional $field
            continue
        }
        if {![regexp {^([A-Za-z]+)=(\S+)$} $field -> key value]} {
            error "device $name: parameter '$field' is not name=value"
        }
        set key [string tolower $key]
        if {$key ni {w l}} {
            error "device $name: parameter '$key' is not understood"
        }
        if {[dict exists $parameters $key]} {
            error "device $name: $key= is given twice"
        }
        if {[catch {egal::spice::number $value} metres] || $metres <= 0} {
            error "device $name: $key='$value' is not a positive number"
        }
        dict set parameters $key $metres
    }
    if {[llength $positional] != 5} {
        error "device $name: expected drain gate source body model, got '[join $positional]'"
    }
    lassign $positional drain gate source body model
    if {![dict exists $models $model]} {
        error "device $name: model '$model' is not a MOS device of the kit"
    }
    foreach key {w l} {
        if {![dict exists $parameters $key]} {
            error "device $name: no $key="
        }
    }
    return [dict create name $name drain $drain gate $gate source $source \
        body $body model $model kind [dict get $models $model] \
        w [dict get $parameters w] l [dict get $parameters l]]
}

# Schematic of one cell as a dict: path cell ports devices. Without a
# cell name the file must hold exactly one subcircuit.
proc egal::balance::read_schematic {path {cell ""}} {
    set text [egal::spice::read_netlist $path]
    if {$cell eq ""} {
        set names [subcircuits $text]
        if {[llength $names] != 1} {
            error "$path: [llength $names] subcircuits, expected one"
        }
        set cell [lindex $names 0]
    }
    if {[catch {egal::spice::subcircuit $text $cell} lines]} {
        error "$path: $lines"
    }
    set ports {}
    foreach word [lrange [regexp -all -inline {\S+} [lindex $lines 0]] 2 end] {
        if {[string first = $word] >= 0} {
            error "$path: parameters on the .subckt line of '$cell' are not understood"
        }
        lappend ports $word
    }
    set devices {}
    set names [dict create]
    foreach line [lrange $lines 1 end-1] {
        set trimmed [string trim $line]
        if {$trimmed eq "" || [string index $trimmed 0] eq "*"} {
            continue
        }
        if {![string match -nocase x* $trimmed]} {
            error "$path: line not understood in '$cell': '$trimmed'"
        }
        if {[catch {device $trimmed} found]} {
            error "$path: $found"
        }
        set name [dict get $found name]
        if {[dict exists $names $name]} {
            error "$path: device $name is given twice"
        }
        dict set names $name 1
        lappend devices $found
    }
    if {[llength $devices] == 0} {
        error "$path: subcircuit '$cell' has no device"
    }
    return [dict create path $path cell $cell ports $ports devices $devices]
}

# The ports must be Y, Y_N, both rails of every input, PC, VDD and VSS,
# each once. Returns rail -> {input value-that-turns-it-on}.
proc egal::balance::rails {cell ports} {
    set inputs [egal::cells::inputs $cell]
    set expected {Y Y_N PC VDD VSS}
    set rails [dict create]
    foreach input $inputs {
        lappend expected $input ${input}_N
        dict set rails $input [list $input 1]
        dict set rails ${input}_N [list $input 0]
    }
    foreach port $expected {
        if {$port ni $ports} {
            error "cell '$cell' has no port $port"
        }
    }
    foreach port $ports {
        if {$port ni $expected} {
            error "cell '$cell' has port '$port', which is no input rail, output or supply"
        }
    }
    if {[llength [lsort -unique $ports]] != [llength $ports]} {
        error "cell '$cell' names a port twice"
    }
    return $rails
}

#-----------------------------------------------------------------------
# Classification
#-----------------------------------------------------------------------

# copy of a balance leaf
proc egal::balance::leaf_copy {rails nodes devices} {
    if {[llength $nodes] != 1} {
        return ""
    }
    set node [lindex $nodes 0]
    set gated {}
    foreach device $devices {
        dict with device {}
        set other [expr {$drain eq $node ? $source : $drain}]
        if {$gate ne "VSS"} {
            lappend gated [list $gate $other]
        }
    }
    if {[llength $gated] != 2} {
        return ""
    }
    lassign [lsort -index 0 $gated] first second
    lassign $first gate output
    lassign [dict get $rails $gate] input value
    if {$value != 1 || [lindex $second 0] ne "${input}_N" || \
            [lsort [list $output [lindex $second 1]]] ne {Y Y_N}} {
        return ""
    }
    return [expr {$output eq "Y" ? "D_PC" : "D_GND"}]
}

# Splits the devices into the latch and the two copies of the network.
# A network device is an nMOS whose gate is an input rail or VSS; a latch
# device has its gate on Y or Y_N. Network devices that share an internal
# node (one that is no port) form a group, and a group belongs to the copy
# of the one common terminal, PC or VSS, that it reaches, or as a balance
# leaf to the copy that its orientation names. Returns a dict:
# cell inputs rails latch copies, where copies holds D_PC and D_GND, each
# a dict of c (common terminal), devices (in file order) and nodes
# (internal, sorted).
proc egal::balance::classify {schematic} {
    set cell [dict get $schematic cell]
    set ports [dict get $schematic ports]
    set rails [rails $cell $ports]
    set latch {}
    set network {}
    foreach device [dict get $schematic devices] {
        dict with device {}
        set ends [list $drain $source]
        if {$gate in {Y Y_N}} {
            foreach end $ends {
                if {$end ni {Y Y_N PC VSS}} {
                    error "latch device $name has a terminal on '$end'"
                }
            }
            lappend latch $name
            continue
        }
        if {![dict exists $rails $gate] && $gate ne "VSS"} {
            error "device $name has its gate on '$gate', not on an input rail, VSS, Y or Y_N"
        }
        if {$kind ne "nmos"} {
            error "device $name is a pMOS with its gate on '$gate'; only nMOS belong to the network"
        }
        if {$body ne "VSS"} {
            error "network device $name has its body on '$body', not on VSS"
        }
        foreach end $ends {
            if {$end eq "VDD" || [dict exists $rails $end]} {
                error "network device $name has a terminal on '$end'"
            }
        }
        if {$drain eq $source} {
            error "network device $name has drain and source on '$drain'"
        }
        lappend network $device
    }

    # groups joined through internal nodes
    set touching [dict create]
    foreach device $network {
        foreach end [list [dict get $device drain] [dict get $device source]] {
            if {$end ni $ports} {
                dict lappend touching $end [dict get $device name]
            }
        }
    }
    set byname [dict create]
    foreach device $network {
        dict set byname [dict get $device name] $device
    }
    set copies [dict create D_PC [dict create c PC devices {} nodes {}] \
                            D_GND [dict create c VSS devices {} nodes {}]]
    set placed [dict create]
    set owner [dict create]
    foreach device $network {
        set first [dict get $device name]
        if {[dict exists $placed $first]} {
            continue
        }
        set members {}
        set nodes {}
        set queue [list $first]
        dict set placed $first 1
        while {[llength $queue]} {
            set queue [lassign $queue current]
            lappend members $current
            foreach end [list [dict get $byname $current drain] [dict get $byname $current source]] {
                if {$end in $ports || $end in $nodes} {
                    continue
                }
                lappend nodes $end
                foreach other [dict get $touching $end] {
                    if {![dict exists $placed $other]} {
                        dict set placed $other 1
                        lappend queue $other
                    }
                }
            }
        }
        set commons {}
        foreach member $members {
            foreach end [list [dict get $byname $member drain] [dict get $byname $member source]] {
                if {$end in {PC VSS} && $end ni $commons} {
                    lappend commons $end
                }
            }
        }
        set members [lsort -dictionary $members]
        if {[llength $commons] == 2} {
            error "devices [join $members {, }] join PC to VSS"
        }
        if {[llength $commons] == 1} {
            set copy [expr {$commons eq "PC" ? "D_PC" : "D_GND"}]
        } else {
            set copy [leaf_copy $rails $nodes [lmap member $members {dict get $byname $member}]]
            if {$copy eq ""} {
                error "devices [join $members {, }] reach neither PC nor VSS"
            }
        }
        foreach member $members {
            dict set owner $member $copy
        }
        dict set copies $copy nodes [list {*}[dict get $copies $copy nodes] {*}$nodes]
    }

    # devices in file order, nodes sorted
    foreach device $network {
        set copy [dict get $owner [dict get $device name]]
        dict set copies $copy devices [list {*}[dict get $copies $copy devices] $device]
    }
    foreach copy {D_PC D_GND} {
        if {[llength [dict get $copies $copy devices]] == 0} {
            error "cell '$cell' has no $copy copy of the network"
        }
        dict set copies $copy nodes [lsort -dictionary [dict get $copies $copy nodes]]
    }
    return [dict create cell $cell inputs [egal::cells::inputs $cell] rails $rails \
        latch $latch copies $copies]
}

#-----------------------------------------------------------------------
# Switch-level evaluation
#-----------------------------------------------------------------------

# Simple conducting paths from c to Y or Y_N through internal nodes
# only, each as {output device ...}. Parallel devices are distinct paths.
proc egal::balance::paths {c on} {
    set adjacent [dict create]
    foreach device $on {
        lassign $device name a b
        dict lappend adjacent $a [list $name $b]
        dict lappend adjacent $b [list $name $a]
    }
    set found {}
    set stack [list [list $c [list $c] {}]]
    while {[llength $stack]} {
        lassign [lindex $stack end] node visited devices
        set stack [lrange $stack 0 end-1]
        if {![dict exists $adjacent $node]} {
            continue
        }
        foreach step [dict get $adjacent $node] {
            lassign $step name next
            if {$next in $visited} {
                continue
            }
            if {$next in {Y Y_N}} {
                lappend found [list $next {*}$devices $name]
            } elseif {$next ni {PC VSS}} {
                lappend stack [list $next [list {*}$visited $next] [list {*}$devices $name]]
            }
        }
    }
    return [lsort $found]
}

# Node -> component number over the conducting devices.
proc egal::balance::components {nodes on} {
    set adjacent [dict create]
    foreach device $on {
        lassign $device name a b
        dict lappend adjacent $a $b
        dict lappend adjacent $b $a
    }
    set component [dict create]
    set count 0
    foreach node $nodes {
        if {[dict exists $component $node]} {
            continue
        }
        incr count
        dict set component $node $count
        set queue [list $node]
        while {[llength $queue]} {
            set queue [lassign $queue current]
            if {![dict exists $adjacent $current]} {
                continue
            }
            foreach next [dict get $adjacent $current] {
                if {![dict exists $component $next]} {
                    dict set component $next $count
                    lappend queue $next
                }
            }
        }
    }
    return $component
}

# One copy in one input state with PC high. Levels are 1 (PC's), 0
# (VSS's), float (no conducting way to c or an output) or clash (ways to
# both levels). An off device between the two levels is a bridge, counted
# in 4a, and its ends on c, Y or Y_N are counted in 4b.
proc egal::balance::evaluate_copy {classified copy state} {
    set cell [dict get $classified cell]
    set rails [dict get $classified rails]
    set inputs [dict get $classified inputs]
    set count [llength $inputs]
    set value [egal::cells::evaluate $cell $state]
    set c [dict get $copy c]
    if {$c eq "PC"} {
        set target [expr {$value ? "Y" : "Y_N"}]
    } else {
        set target [expr {$value ? "Y_N" : "Y"}]
    }
    set fixed [dict create $c [expr {$c eq "PC"}] Y $value Y_N [expr {!$value}]]

    set on {}
    set off {}
    foreach device [dict get $copy devices] {
        set gate [dict get $device gate]
        set conducts 0
        if {$gate ne "VSS"} {
            lassign [dict get $rails $gate] input when
            set bit [expr {($state >> ($count - 1 - [lsearch $inputs $input])) & 1}]
            set conducts [expr {$bit == $when}]
        }
        set entry [list [dict get $device name] [dict get $device drain] [dict get $device source]]
        if {$conducts} {
            lappend on $entry
        } else {
            lappend off $entry
        }
    }

    set internal [dict get $copy nodes]
    set all [list $c Y Y_N {*}$internal]
    set component [components $all $on]
    set levels [dict create]
    dict for {node level} $fixed {
        dict set levels $node $level
    }
    set floating {}
    set clashing {}
    foreach node $internal {
        set seen {}
        dict for {terminal level} $fixed {
            if {[dict get $component $terminal] == [dict get $component $node] && $level ni $seen} {
                lappend seen $level
            }
        }
        switch -- [llength $seen] {
            0 { set level float; lappend floating $node }
            1 { set level $seen }
            default { set level clash; lappend clashing $node }
        }
        dict set levels $node $level
    }
    set short [expr {[dict get $component Y] == [dict get $component Y_N]}]

    set found [paths $c $on]
    set series ""
    if {[llength $found] == 1 && [lindex $found 0 0] eq $target && !$short} {
        set series [expr {[llength [lindex $found 0]] - 1}]
    }

    set bridges {}
    set endpoints 0
    set terminals [list $c Y Y_N]
    foreach entry $off {
        lassign $entry name a b
        set pair [lsort [list [dict get $levels $a] [dict get $levels $b]]]
        if {$pair eq {0 1}} {
            lappend bridges $name
            incr endpoints [expr {($a in $terminals) + ($b in $terminals)}]
        }
    }
    return [dict create value $value target $target paths $found series $series \
        floating $floating clashing $clashing short $short levels $levels \
        bridging [llength $bridges] endpoints $endpoints bridges $bridges]
}

#-----------------------------------------------------------------------
# Copies alike
#-----------------------------------------------------------------------

# D_GND node for a D_PC node: PC->VSS, Y<->Y_N, n<k>->m<k>; "" if none
proc egal::balance::mirror {node} {
    switch -- $node {
        PC  { return VSS }
        Y   { return Y_N }
        Y_N { return Y }
    }
    if {[regexp {^n(.+)$} $node -> rest]} {
        return m$rest
    }
    return ""
}

# differences between D_GND and D_PC under the mirror, as messages
proc egal::balance::mismatches {classified} {
    set pc [dict get $classified copies D_PC]
    set gnd [dict get $classified copies D_GND]
    set messages {}
    set mapped {}
    foreach node [dict get $pc nodes] {
        set other [mirror $node]
        if {$other eq "" || $other ni [dict get $gnd nodes]} {
            lappend messages "D_PC node $node has no counterpart in D_GND"
        } else {
            lappend mapped $other
        }
    }
    foreach node [dict get $gnd nodes] {
        if {$node ni $mapped} {
            lappend messages "D_GND node $node has no counterpart in D_PC"
        }
    }
    if {[llength $messages]} {
        return $messages
    }
    set signatures [dict create]
    foreach device [dict get $pc devices] {
        dict with device {}
        set key [list $gate [lsort [list [mirror $drain] [mirror $source]]] $model \
            [expr {round($w * 1e12)}] [expr {round($l * 1e12)}]]
        dict lappend signatures $key +$name
    }
    foreach device [dict get $gnd devices] {
        dict with device {}
        set key [list $gate [lsort [list $drain $source]] $model \
            [expr {round($w * 1e12)}] [expr {round($l * 1e12)}]]
        dict lappend signatures $key -$name
    }
    dict for {key names} $signatures {
        set plus [lsearch -all -inline $names +*]
        set minus [lsearch -all -inline $names -*]
        if {[llength $plus] > [llength $minus]} {
            lappend messages "D_PC [join [lmap n $plus {string range $n 1 end}] {, }]\
                (gate [lindex $key 0]) without a match in D_GND"
        } elseif {[llength $minus] > [llength $plus]} {
            lappend messages "D_GND [join [lmap n $minus {string range $n 1 end}] {, }]\
                (gate [lindex $key 0]) without a match in D_PC"
        }
    }
    return $messages
}

#-----------------------------------------------------------------------
# Input order and balance leaves
#-----------------------------------------------------------------------

# A device's level is the fewest devices from PC to its far end without
# passing an output. Balance leaves, reached only through an output, and
# always-off devices have none.
proc egal::balance::layers {classified} {
    set rails [dict get $classified rails]
    set network {}
    set adjacent [dict create]
    foreach device [dict get $classified copies D_PC devices] {
        if {[dict get $device gate] eq "VSS"} {
            continue
        }
        lappend network $device
        dict lappend adjacent [dict get $device drain] [dict get $device source]
        dict lappend adjacent [dict get $device source] [dict get $device drain]
    }

    # distances from PC, stopping at the outputs
    set distance [dict create PC 0]
    set queue [list PC]
    while {[llength $queue]} {
        set queue [lassign $queue node]
        if {$node in {Y Y_N} || ![dict exists $adjacent $node]} {
            continue
        }
        foreach next [dict get $adjacent $node] {
            if {![dict exists $distance $next]} {
                dict set distance $next [expr {[dict get $distance $node] + 1}]
                lappend queue $next
            }
        }
    }

    set levels [dict create]
    set touching [dict create]
    foreach device $network {
        set ends [list [dict get $device drain] [dict get $device source]]
        set near {}
        foreach end $ends {
            if {$end ni {Y Y_N} && [dict exists $distance $end]} {
                lappend near [dict get $distance $end]
            }
        }
        if {[llength $near] == 0} {
            continue
        }
        set level [expr {[lindex [spread $near] 0] + 1}]
        set input [lindex [dict get $rails [dict get $device gate]] 0]
        if {![dict exists $levels $input] || $level < [dict get $levels $input]} {
            dict set levels $input $level
        }
        if {"Y" in $ends || "Y_N" in $ends} {
            dict set touching $input 1
        }
    }
    set outer {}
    foreach input [dict get $classified inputs] {
        if {[dict exists $touching $input]} {
            lappend outer $input
        }
    }
    return [dict create levels $levels outer $outer]
}

# inputs by level from PC
proc egal::balance::order {classified} {
    set levels [dict get [layers $classified] levels]
    set ranked {}
    foreach input [dict get $classified inputs] {
        if {[dict exists $levels $input]} {
            lappend ranked [list [dict get $levels $input] $input]
        } else {
            lappend ranked [list 1000000 $input]
        }
    }
    return [lmap entry [lsort -integer -index 0 $ranked] {lindex $entry 1}]
}

# permutations in lexicographic order
proc egal::balance::permutations {items} {
    if {[llength $items] <= 1} {
        return [list $items]
    }
    set result {}
    foreach item $items {
        set rest [lsearch -all -inline -exact -not $items $item]
        foreach tail [permutations $rest] {
            lappend result [list $item {*}$tail]
        }
    }
    return $result
}

# function-preserving exchanges, identity first
proc egal::balance::symmetries {cell} {
    set inputs [egal::cells::inputs $cell]
    set count [llength $inputs]
    set result {}
    foreach images [permutations $inputs] {
        set mapping [dict create]
        set positions {}
        foreach input $inputs image $images {
            dict set mapping $input $image
            lappend positions [lsearch -exact $inputs $image]
        }
        set same 1
        for {set state 0} {$state < (1 << $count) && $same} {incr state} {
            set moved 0
            foreach position $positions {
                set moved [expr {($moved << 1) | (($state >> ($count - 1 - $position)) & 1)}]
            }
            if {[egal::cells::evaluate $cell $moved] != [egal::cells::evaluate $cell $state]} {
                set same 0
            }
        }
        if {$same} {
            lappend result $mapping
        }
    }
    return $result
}

# gates moved to their images
proc egal::balance::relabel {schematic mapping} {
    set devices {}
    foreach device [dict get $schematic devices] {
        set gate [dict get $device gate]
        set base $gate
        set suffix ""
        if {[string match *_N $gate]} {
            set base [string range $gate 0 end-2]
            set suffix _N
        }
        if {[dict exists $mapping $base]} {
            dict set device gate [dict get $mapping $base]$suffix
        }
        lappend devices $device
    }
    dict set schematic devices $devices
    return $schematic
}

# unused device name
proc egal::balance::free_name {schematic prefix} {
    set used [lmap device [dict get $schematic devices] {dict get $device name}]
    set number 1
    while {"$prefix$number" in $used} {
        incr number
    }
    return $prefix$number
}

# nMOS device in parsed form
proc egal::balance::network_device {name drain gate source model w l} {
    return [dict create name $name drain $drain gate $gate source $source \
        body VSS model $model kind nmos w $w l $l]
}

# balance leaves on the inputs
proc egal::balance::add_leaves {schematic classified inputs} {
    set taken {0}
    foreach copy {D_PC D_GND} {
        foreach node [dict get $classified copies $copy nodes] {
            if {[regexp {^[nm]([0-9]+)$} $node -> number]} {
                lappend taken [scan $number %d]
            }
        }
    }
    set next [expr {[tcl::mathfunc::max {*}$taken] + 1}]
    set leaves {}
    foreach input $inputs {
        set sample ""
        foreach device [dict get $classified copies D_PC devices] {
            if {[dict get $device gate] in [list $input ${input}_N]} {
                set sample $device
                break
            }
        }
        if {$sample eq ""} {
            error "no device of D_PC is gated by input $input"
        }
        set model [dict get $sample model]
        set w [dict get $sample w]
        set l [dict get $sample l]
        set pc n$next
        set gnd m$next
        incr next
        foreach {node o o_n} [list $pc Y Y_N $gnd Y_N Y] {
            foreach {output gate} [list $o $input $o_n ${input}_N] {
                set name [free_name $schematic XL]
                dict lappend schematic devices [network_device $name $output $gate $node $model $w $l]
            }
        }
        lappend leaves [list $input $pc $gnd]
    }
    return [list $schematic $leaves]
}

# always-off devices on node pairs
proc egal::balance::add_dummies {schematic pairs} {
    variable dummy_model
    variable dummy_width
    variable dummy_length
    foreach pair $pairs {
        foreach ends $pair {
            lassign $ends a b
            set name [free_name $schematic XD]
            dict lappend schematic devices \
                [network_device $name $b VSS $a $dummy_model $dummy_width $dummy_length]
        }
    }
    return $schematic
}

# subsets in item order
proc egal::balance::subsets {items} {
    set result [list {}]
    foreach item $items {
        foreach subset $result {
            lappend result [list {*}$subset $item]
        }
    }
    return $result
}

#-----------------------------------------------------------------------
# Search for added devices
#-----------------------------------------------------------------------

# lexicographic compare of integer lists
proc egal::balance::compare {a b} {
    foreach x $a y $b {
        if {$x eq ""} {
            return -1
        }
        if {$y eq ""} {
            return 1
        }
        if {$x < $y} {
            return -1
        }
        if {$x > $y} {
            return 1
        }
    }
    return 0
}

# each part of the vector less its own least value
proc egal::balance::normalise {vector sizes} {
    set result {}
    set start 0
    foreach size $sizes {
        set part [lrange $vector $start [expr {$start + $size - 1}]]
        set least [lindex [spread $part] 0]
        foreach value $part {
            lappend result [expr {$value - $least}]
        }
        incr start $size
    }
    return $result
}

# lower bound on effects still needed
proc egal::balance::shortfall {vector sizes spreads} {
    set needed 0
    set start 0
    foreach size $sizes widest $spreads {
        set gap [lindex [spread [lrange $vector $start [expr {$start + $size - 1}]]] 1]
        incr start $size
        if {$gap == 0} {
            continue
        }
        if {$widest == 0} {
            return -1
        }
        set steps [expr {($gap + $widest - 1) / $widest}]
        if {$steps > $needed} {
            set needed $steps
        }
    }
    return $needed
}

# Smallest multiset of effects whose sum, added to start, makes every
# part of the vector constant; parts are given by their sizes. Each
# vector keeps the least sorted list of effect indices that reaches it,
# so that the result does not depend on the order of the search.
proc egal::balance::search {start sizes effects {depth 12} {visits 200000}} {
    set total 0
    foreach size $sizes {
        incr total $size
    }
    if {[llength $start] != $total} {
        error "count vector has [llength $start] values, expected $total"
    }
    foreach effect $effects {
        if {[llength $effect] != $total} {
            error "effect '$effect' has [llength $effect] values, expected $total"
        }
    }
    set spreads {}
    set first 0
    foreach size $sizes {
        set widest 0
        foreach effect $effects {
            lassign [spread [lrange $effect $first [expr {$first + $size - 1}]]] least greatest
            if {$greatest - $least > $widest} {
                set widest [expr {$greatest - $least}]
            }
        }
        lappend spreads $widest
        incr first $size
    }

    set zero [lrepeat $total 0]
    set key [normalise $start $sizes]
    if {$key eq $zero} {
        return [dict create found 1 picks {} vectors 1]
    }
    set seen [dict create $key {}]
    set frontier [list $key]
    for {set level 1} {$level <= $depth && [llength $frontier]} {incr level} {
        set reached [dict create]
        foreach vector $frontier {
            set picks [dict get $seen $vector]
            set index 0
            foreach effect $effects {
                set sum [lmap a $vector b $effect {expr {$a + $b}}]
                set next [normalise $sum $sizes]
                set chosen [lsort -integer [list {*}$picks $index]]
                incr index
                if {[dict exists $seen $next]} {
                    continue
                }
                if {[dict exists $reached $next]} {
                    if {[compare $chosen [dict get $reached $next]] < 0} {
                        dict set reached $next $chosen
                    }
                    continue
                }
                set needed [shortfall $next $sizes $spreads]
                if {$needed < 0 || $level + $needed > $depth} {
                    continue
                }
                dict set reached $next $chosen
                if {[dict size $seen] + [dict size $reached] > $visits} {
                    error "search stopped after $visits count vectors"
                }
            }
        }
        if {[dict exists $reached $zero]} {
            return [dict create found 1 picks [dict get $reached $zero] \
                vectors [expr {[dict size $seen] + [dict size $reached]}]]
        }
        set seen [dict merge $seen $reached]
        set frontier [dict keys $reached]
    }
    return [dict create found 0 picks {} vectors [dict size $seen]]
}

# both counts as one vector
proc egal::balance::counts {rows} {
    set vector {}
    foreach name {D_PC D_GND} {
        foreach key {bridging endpoints} {
            foreach row [dict get $rows $name] {
                lappend vector [dict get $row $key]
            }
        }
    }
    return $vector
}

# Node pairs of D_PC that an always-off device may join, with their
# mirrors in D_GND and their effects on the counts. Pairs of Y with Y_N
# are left out, since such a device would reach neither PC nor VSS, and
# so are pairs that never differ in level.
proc egal::balance::candidates {classified rows} {
    set order [list {*}[dict get $classified copies D_PC nodes] Y Y_N PC]
    set result {}
    for {set i 0} {$i < [llength $order]} {incr i} {
        for {set j [expr {$i + 1}]} {$j < [llength $order]} {incr j} {
            set a [lindex $order $i]
            set b [lindex $order $j]
            if {[lsort [list $a $b]] eq {Y Y_N}} {
                continue
            }
            set ma [mirror $a]
            set mb [mirror $b]
            set effect {}
            foreach name {D_PC D_GND} ends [list [list $a $b] [list $ma $mb]] \
                    terminals {{PC Y Y_N} {VSS Y Y_N}} {
                lassign $ends u v
                set weight [expr {($u in $terminals) + ($v in $terminals)}]
                set bridged {}
                foreach row [dict get $rows $name] {
                    set levels [dict get $row levels]
                    lappend bridged [expr {[dict get $levels $u] ne [dict get $levels $v]}]
                }
                lappend effect {*}$bridged {*}[lmap bridge $bridged {expr {$bridge * $weight}}]
            }
            if {1 ni $effect} {
                continue
            }
            lappend result [list [list $a $b] [list $ma $mb] $effect]
        }
    }
    return $result
}

# least key among tied configurations
proc egal::balance::best {configurations} {
    set chosen [lindex $configurations 0]
    foreach configuration [lrange $configurations 1 end] {
        if {[compare [dict get $configuration key] [dict get $chosen key]] < 0} {
            set chosen $configuration
        }
    }
    return $chosen
}

# fewest added devices for balance
proc egal::balance::propose {schematic} {
    variable depth
    variable visits
    set cell [dict get $schematic cell]
    set inputs [egal::cells::inputs $cell]

    # configurations
    set configurations {}
    set rank 0
    foreach mapping [symmetries $cell] {
        set relabelled [relabel $schematic $mapping]
        set base [classify $relabelled]
        set sequence [order $base]
        foreach chosen [subsets [dict get [layers $base] outer]] {
            lassign [add_leaves $relabelled $base $chosen] extended leaves
            set classified [classify $extended]
            set rows [tabulate $classified]
            foreach name {D_PC D_GND} {
                foreach row [dict get $rows $name] {
                    if {[llength [dict get $row floating]] || [llength [dict get $row clashing]]} {
                        error "order [join $sequence], leaves on [join $chosen]: some internal node has no single level"
                    }
                }
            }
            set found [candidates $classified $rows]
            set positions [lmap input $chosen {lsearch -exact $inputs $input}]
            lappend configurations [dict create \
                key        [list [llength $chosen] $rank {*}$positions] \
                cost       [expr {2 * [llength $chosen]}] \
                mapping    $mapping \
                order      $sequence \
                leaves     $leaves \
                start      [counts $rows] \
                effects    [lmap entry $found {lindex $entry 2}] \
                pairs      [lmap entry $found {lrange $entry 0 1}] \
                schematic  $extended]
        }
        incr rank
    }

    # iterative deepening on added devices
    set sizes [lrepeat 4 [expr {1 << [llength $inputs]}]]
    set spent 0
    for {set total 0} {$total <= $depth} {incr total} {
        set tied {}
        foreach configuration $configurations {
            set room [expr {$total - [dict get $configuration cost]}]
            if {$room < 0} {
                continue
            }
            if {[catch {search [dict get $configuration start] $sizes \
                    [dict get $configuration effects] $room [expr {$visits - $spent}]} result]} {
                if {[string match "search stopped*" $result]} {
                    error "search stopped after $visits count vectors"
                }
                error $result
            }
            incr spent [dict get $result vectors]
            if {[dict get $result found]} {
                dict set configuration picks [dict get $result picks]
                lappend tied $configuration
            }
        }
        if {[llength $tied]} {
            set chosen [best $tied]
            set dummies [lmap pick [dict get $chosen picks] {lindex [dict get $chosen pairs] $pick}]
            return [dict create order [dict get $chosen order] mapping [dict get $chosen mapping] \
                leaves [dict get $chosen leaves] dummies $dummies added $total vectors $spent \
                schematic [add_dummies [dict get $chosen schematic] $dummies]]
        }
    }
    error "no set of at most $depth added devices per copy makes both counts equal"
}

# Check the proposal against every rule again, since a leaf or a rewired
# gate may add a path from c or leave a node floating.
proc egal::balance::recheck {proposal} {
    set result [analyse [dict get $proposal schematic] 0]
    set messages {}
    dict for {number rule} [dict get $result rules] {
        lassign $rule ok found
        foreach message $found {
            lappend messages "rule $number: $message"
        }
    }
    if {[llength $messages]} {
        error "proposal fails [join $messages {; }]"
    }
}

#-----------------------------------------------------------------------
# Analysis
#-----------------------------------------------------------------------

# rows of both copies
proc egal::balance::tabulate {classified} {
    set count [llength [dict get $classified inputs]]
    set rows [dict create]
    foreach name {D_PC D_GND} {
        set copy [dict get $classified copies $name]
        set list {}
        for {set state 0} {$state < (1 << $count)} {incr state} {
            lappend list [evaluate_copy $classified $copy $state]
        }
        dict set rows $name $list
    }
    return $rows
}

# every rule over every state
proc egal::balance::analyse {schematic {searching 1}} {
    set classified [classify $schematic]
    set inputs [dict get $classified inputs]
    set count [llength $inputs]
    set labels {}
    for {set state 0} {$state < (1 << $count)} {incr state} {
        lappend labels [label $state $count]
    }
    set rows [tabulate $classified]

    set rule1 {}
    set rule2 {}
    set rule4 {}
    set series [dict create]
    set spreads [dict create bridging {} endpoints {}]
    set defined 1
    foreach name {D_PC D_GND} {
        set counts {}
        foreach row [dict get $rows $name] label $labels {
            set found [dict get $row paths]
            set outputs [lsort -unique [lmap path $found {lindex $path 0}]]
            if {[llength $outputs] == 2} {
                lappend rule1 "state $label: $name conducts to both Y and Y_N"
            } elseif {[dict get $row short]} {
                lappend rule1 "state $label: $name joins Y to Y_N"
            } elseif {[llength $found] == 0} {
                lappend rule1 "state $label: $name conducts to neither output"
            } elseif {$outputs ne [dict get $row target]} {
                lappend rule1 "state $label: $name conducts to $outputs, expected [dict get $row target]"
            } elseif {[llength $found] > 1} {
                lappend rule1 "state $label: $name has [llength $found] paths to $outputs"
            } else {
                lappend counts [dict get $row series]
            }
            if {[llength [dict get $row floating]]} {
                lappend rule2 "state $label: $name node [join [dict get $row floating] {, }] floats"
            }
            if {[llength [dict get $row floating]] || [llength [dict get $row clashing]]} {
                set defined 0
            }
        }
        dict set series $name ""
        if {[llength $counts] == [llength $labels]} {
            dict set series $name [spread $counts]
            lassign [dict get $series $name] least greatest
            if {$least != $greatest} {
                lappend rule1 "$name series count [grouped $counts $labels]"
            }
        }
        foreach key {bridging endpoints} title {{bridging count (4a)} {terminal count (4b)}} {
            set values [lmap row [dict get $rows $name] {dict get $row $key}]
            dict set spreads $key $name [spread $values]
            lassign [spread $values] least greatest
            if {$least != $greatest} {
                lappend rule4 "$name $title [grouped $values $labels]"
            }
        }
    }
    set rule3 [mismatches $classified]

    set proposal ""
    set note ""
    if {$searching && [llength $rule4]} {
        if {[llength $rule3]} {
            set note "no search: the copies differ"
        } elseif {!$defined} {
            set note "no search: some internal node has no single level"
        } elseif {[llength $rule1] || [llength $rule2]} {
            set note "no search: rule 1 or 2 fails"
        } else {
            set proposal [propose $schematic]
            recheck $proposal
        }
    }

    set rules [dict create]
    foreach number {1 2 3 4} messages [list $rule1 $rule2 $rule3 $rule4] {
        dict set rules $number [list [expr {[llength $messages] == 0}] $messages]
    }
    return [dict create cell [dict get $classified cell] path [dict get $schematic path] \
        inputs $inputs order [order $classified] latch [dict get $classified latch] \
        labels $labels rows $rows rules $rules series $series \
        bridging [dict get $spreads bridging] endpoints [dict get $spreads endpoints] \
        proposal $proposal note $note]
}

# 1 when every rule holds
proc egal::balance::balanced {result} {
    dict for {number rule} [dict get $result rules] {
        if {![lindex $rule 0]} {
            return 0
        }
    }
    return 1
}

#-----------------------------------------------------------------------
# Report
#-----------------------------------------------------------------------

# proposal as report lines
proc egal::balance::proposal_lines {proposal} {
    set added [dict get $proposal added]
    set head "  proposal: order [join [dict get $proposal order]], $added added\
        [expr {$added == 1 ? "device" : "devices"}] per copy"
    set moved {}
    dict for {input image} [dict get $proposal mapping] {
        if {$input ne $image} {
            lappend moved "$input->$image"
        }
    }
    if {[llength $moved]} {
        append head ", gates rewired [join $moved {, }]"
    }
    set lines [list $head]
    foreach leaf [dict get $proposal leaves] {
        lassign $leaf input pc gnd
        lappend lines "                leaf on $input: D_PC $pc to Y by $input and to Y_N by\
            ${input}_N, D_GND $gnd to Y_N by $input and to Y by ${input}_N"
    }
    foreach pair [dict get $proposal dummies] {
        lassign $pair pc gnd
        lappend lines "                always-off: D_PC [join $pc { to }], D_GND [join $gnd { to }]"
    }
    return $lines
}

proc egal::balance::report {result} {
    set inputs [dict get $result inputs]
    set width [expr {2 * [llength $inputs] - 1}]
    set lines [list "[dict get $result cell]  [dict get $result path]"]
    lappend lines "  order [join [dict get $result order]]"
    lappend lines [format "  %-*s  %-2s  %-16s  %-16s  %s" $width [join $inputs] Y \
        D_PC D_GND floating]
    lappend lines [string trimright [format "  %-*s  %-2s  %-6s %-4s %-4s  %-6s %-4s %-4s" \
        $width "" "" series 4a 4b series 4a 4b]]
    set pcs [dict get $result rows D_PC]
    set gnds [dict get $result rows D_GND]
    foreach label [dict get $result labels] pc $pcs gnd $gnds {
        set floating [list {*}[dict get $pc floating] {*}[dict get $gnd floating]]
        set shown {}
        foreach row [list $pc $gnd] {
            lappend shown [expr {[dict get $row series] eq "" ? "-" : [dict get $row series]}]
        }
        lappend lines [format "  %-*s  %-2s  %-6s %-4s %-4s  %-6s %-4s %-4s  %s" \
            $width [join [split $label ""]] [dict get $pc value] \
            [lindex $shown 0] [dict get $pc bridging] [dict get $pc endpoints] \
            [lindex $shown 1] [dict get $gnd bridging] [dict get $gnd endpoints] \
            [expr {[llength $floating] ? [join $floating] : "-"}]]
    }
    set titles {
        1 "one path to the right output, equal series count"
        2 "no floating internal node"
        3 "D_GND mirrors D_PC (PC->VSS, n->m, Y<->Y_N)"
        4 "equal bridging (4a) and terminal (4b) counts"
    }
    dict for {number rule} [dict get $result rules] {
        lassign $rule ok messages
        lappend lines [format "  rule %d  %-4s  %s" $number [expr {$ok ? "pass" : "FAIL"}] \
            [dict get $titles $number]]
        foreach message $messages {
            lappend lines "                $message"
        }
    }
    if {[dict get $result proposal] ne ""} {
        lappend lines {*}[proposal_lines [dict get $result proposal]]
    } elseif {[dict get $result note] ne ""} {
        lappend lines "  proposal: [dict get $result note]"
    }
    lappend lines "  verdict: [expr {[balanced $result] ? "balanced" : "unbalanced"}]"
    return [join $lines \n]
}

#-----------------------------------------------------------------------
# Command line
#-----------------------------------------------------------------------

proc egal::balance::usage {} {
    puts stderr "usage: balance.tcl ?CELL|SCHEMATIC ...?"
    exit 2
}

# Schematics to check as {shown path cell}: a word holding a slash or
# ending in .spice is a file whose one subcircuit is the cell, any other
# word a cell with a known function in folder. Without words, every
# schematic in folder whose cell has a known function; a known cell
# without its schematic there is an error.
proc egal::balance::targets {words folder} {
    set targets {}
    if {[llength $words] == 0} {
        set known [dict keys $egal::cells::functions]
        foreach cell $known {
            set path [file join $folder $cell.spice]
            if {![file isfile $path]} {
                error "schematic of cell '$cell' is missing: $path"
            }
        }
        foreach path [lsort [glob -nocomplain -directory $folder *.spice]] {
            set cell [file rootname [file tail $path]]
            if {$cell ni $known} {
                error "no function is known for cell '$cell' of $path"
            }
            lappend targets [list [file join [file tail $folder] [file tail $path]] $path $cell]
        }
        return $targets
    }
    foreach word $words {
        if {[string first / $word] >= 0 || [string match *.spice $word]} {
            lappend targets [list $word $word ""]
        } else {
            egal::cells::inputs $word
            lappend targets [list [file join [file tail $folder] $word.spice] \
                [file join $folder $word.spice] $word]
        }
    }
    return $targets
}

# Every schematic is read and checked before anything is printed, so a
# bad one leaves no partial report behind. Returns the exit status.
proc egal::balance::main {argv} {
    variable root
    foreach word $argv {
        if {[string match -* $word]} {
            usage
        }
    }
    set folder [file join $root cells]
    set results {}
    foreach target [targets $argv $folder] {
        lassign $target shown path cell
        set schematic [read_schematic $path $cell]
        dict set schematic path $shown
        if {[catch {analyse $schematic} result]} {
            error "$shown: $result"
        }
        lappend results $result
    }
    set status 0
    set texts {}
    foreach result $results {
        lappend texts [report $result]
        if {![balanced $result]} {
            set status 1
        }
    }
    puts [join $texts \n\n]
    return $status
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {egal::balance::main $argv} status]} {
        puts stderr "balance.tcl: $status"
        exit 1
    }
    exit $status
}
