#!/usr/bin/env tclsh
#=======================================================================
# protocol.tcl    four-phase protocol checks of the egal Liberty
#=======================================================================

namespace eval egal::protocol {
    variable here [file dirname [file normalize [info script]]]

    # check point: PC transition (ns), loads (pF) of the rising output and
    # of the other one in the arc runs, input edges (ns)
    variable slew             15
    variable load             0.01
    variable side             0.0005
    variable edge             0.1
    # late arrival after the setup point, as a fraction of PC's full ramp
    variable lateness         0.3
    # time steps per quarter period, in the arc decks and the level decks
    variable steps            1000
    variable level_steps      250
    # PC-fall arc: relative and absolute (ns) tolerance
    variable arc_relative     0.05
    variable arc_absolute     0.002
    # Liberty cycle energy against the bench's Eav, relative. A factor of
    # 2 is 50 % off at least, and a swapped sign further still.
    variable energy_tolerance 0.25
    # flip run: the input pair changes this far into hold (fraction of a
    # quarter), and a PC charge this much above the reference disturbs
    variable flip_delay       0.2
    variable flip_charge      0.5
    # bench frequency (MHz) of the energy check
    variable frequency        10
    # Liberty files read so far, by path
    variable cache            {}
}
source [file join $egal::protocol::here liberty.tcl]

#-----------------------------------------------------------------------
# Liberty reading
#-----------------------------------------------------------------------

proc egal::protocol::read_file {path what} {
    if {![file isfile $path] || ![file readable $path]} {
        error "$what '$path' cannot be read"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Groups of one kind at the top level of text, as {name body} pairs. The
# text before each opening brace back to the previous top-level group or
# statement is its header, kind (name).
proc egal::protocol::groups {text kind} {
    regsub -all {/\*.*?\*/} $text " " text
    set result {}
    set depth 0
    set mark 0
    foreach match [regexp -all -inline -indices {[{};]} $text] {
        set at [lindex $match 0]
        set char [string index $text $at]
        if {$char eq ";"} {
            if {$depth == 0} {
                set mark [expr {$at + 1}]
            }
            continue
        }
        if {$char eq "\{"} {
            if {$depth == 0} {
                set header [string range $text $mark [expr {$at - 1}]]
                set open $at
            }
            incr depth
            continue
        }
        incr depth -1
        if {$depth < 0} {
            error "Liberty text has an unmatched '\}'"
        }
        if {$depth == 0} {
            if {[regexp {([A-Za-z_][A-Za-z0-9_]*)\s*\(\s*"?([^()"]*?)"?\s*\)\s*$} $header -> found name]
                && $found eq $kind} {
                lappend result $name [string range $text [expr {$open + 1}] [expr {$at - 1}]]
            }
            set mark [expr {$at + 1}]
        }
    }
    if {$depth != 0} {
        error "Liberty text has an unmatched '\{'"
    }
    return $result
}

# the one group of a kind and name, or an error naming what is missing
proc egal::protocol::group {text kind name} {
    set bodies {}
    foreach {found body} [groups $text $kind] {
        if {$found eq $name} {
            lappend bodies $body
        }
    }
    if {[llength $bodies] == 0} {
        error "no $kind ($name) in the Liberty"
    }
    if {[llength $bodies] > 1} {
        error "$kind ($name) appears [llength $bodies] times in the Liberty"
    }
    return [lindex $bodies 0]
}

# simple attribute of a group, nested groups left out
proc egal::protocol::attribute {body name} {
    set flat ""
    set depth 0
    foreach char [split $body ""] {
        if {$char eq "\{"} {
            incr depth
        } elseif {$char eq "\}"} {
            incr depth -1
        } elseif {$depth == 0} {
            append flat $char
        }
    }
    if {![regexp "(?:^|\[\\s;\])$name\\s*:\\s*\"?(\[^\";\]*?)\"?\\s*;" $flat -> value]} {
        error "no attribute '$name'"
    }
    return [string trim $value]
}

# numbers of a quoted list, "a, b, c"
proc egal::protocol::numbers {text} {
    set result {}
    foreach item [split $text ,] {
        set item [string trim $item]
        if {![egal::spice::is_number $item]} {
            error "Liberty value '$item' is not a number"
        }
        lappend result [expr {double($item)}]
    }
    return $result
}

# rows of a values ( "..", ".." ) statement
proc egal::protocol::rows {body} {
    if {![regexp {values\s*\(((?:[^()"]|"[^"]*")*)\)\s*;} $body -> inside]} {
        error "table has no values"
    }
    set rows {}
    foreach {- row} [regexp -all -inline {"([^"]*)"} $inside] {
        lappend rows [numbers $row]
    }
    if {[llength $rows] == 0} {
        error "table has no values"
    }
    return $rows
}

# Library of a file: its body and the indices of every table template.
proc egal::protocol::library {path} {
    set text [read_file $path Liberty]
    set libraries [groups $text library]
    if {[llength $libraries] != 2} {
        error "'$path' holds no single library group"
    }
    set body [lindex $libraries 1]
    set templates [dict create]
    foreach kind {lu_table_template power_lut_template} {
        foreach {name template} [groups $body $kind] {
            set index {}
            foreach axis {index_1 index_2} {
                if {[regexp "$axis\\s*\\(\\s*\"(\[^\"\]*)\"\\s*\\)" $template -> list]} {
                    dict set index $axis [numbers $list]
                }
            }
            dict set templates $name $index
        }
    }
    return [dict create path $path body $body templates $templates]
}

# The table group of a pin's timing or internal_power with related pin PC:
# {timing TYPE GROUP} or {internal_power GROUP}. Returns index_1, index_2
# (when the table has two) and rows.
proc egal::protocol::table {library cell pin selector} {
    set body [group [group [dict get $library body] cell $cell] pin $pin]
    set kind [lindex $selector 0]
    set name [lindex $selector end]
    set found {}
    foreach {- inner} [groups $body $kind] {
        if {[catch {attribute $inner related_pin} related] || $related ne "PC"} {
            continue
        }
        if {$kind eq "timing" && [attribute $inner timing_type] ne [lindex $selector 1]} {
            continue
        }
        foreach {template table} [groups $inner $name] {
            lappend found $template $table
        }
    }
    if {[llength $found] != 2} {
        error "$cell pin $pin has [expr {[llength $found] / 2}] tables for '$selector', expected one"
    }
    lassign $found template table
    set result [dict create rows [rows $table]]
    if {![dict exists [dict get $library templates] $template]} {
        error "$cell pin $pin: no template '$template'"
    }
    set index [dict get $library templates $template]
    foreach axis {index_1 index_2} {
        if {[regexp "$axis\\s*\\(\\s*\"(\[^\"\]*)\"\\s*\\)" $table -> list]} {
            dict set index $axis [numbers $list]
        }
    }
    return [dict merge $result $index]
}

# position of a value in an index; only grid points are looked up
proc egal::protocol::position {index value} {
    set k 0
    foreach point $index {
        if {abs($point - $value) <= 1e-6 * max(abs($value), 1e-12)} {
            return $k
        }
        incr k
    }
    error "$value is not a point of the index ($index)"
}

proc egal::protocol::lookup {table slew {load ""}} {
    set rows [dict get $table rows]
    set i [position [dict get $table index_1] $slew]
    if {$load eq ""} {
        if {[llength $rows] != 1 || [llength [lindex $rows 0]] != [llength [dict get $table index_1]]} {
            error "constraint table does not match its index"
        }
        return [lindex $rows 0 $i]
    }
    set j [position [dict get $table index_2] $load]
    if {[llength $rows] != [llength [dict get $table index_1]]
        || [llength [lindex $rows $i]] != [llength [dict get $table index_2]]} {
        error "table does not match its index"
    }
    return [lindex $rows $i $j]
}

# Value of Y from the latch's data_in, a Liberty expression over the true
# inputs with !, & and |, for values given as {input bit ...}.
proc egal::protocol::function_value {expression values} {
    if {![regexp {^[A-Za-z0-9_!&|() ]*$} $expression]} {
        error "function '$expression' is not a plain Liberty expression"
    }
    set tcl [string map {& " && " | " || "} $expression]
    set tcl [regsub -all {[A-Za-z_][A-Za-z0-9_]*} $tcl {$&}]
    dict with values {
        if {[catch {expr $tcl} result]} {
            error "function '$expression' cannot be evaluated: $result"
        }
    }
    return [expr {$result ? 1 : 0}]
}

proc egal::protocol::function {library cell} {
    set body [group [dict get $library body] cell $cell]
    foreach {- latch} [groups $body latch] {
        return [attribute $latch data_in]
    }
    error "$cell has no latch group"
}

#-----------------------------------------------------------------------
# Judgement
#-----------------------------------------------------------------------

proc egal::protocol::verdict {pass} {
    return [expr {$pass ? "PASS" : "FAIL"}]
}

# measured within a relative or an absolute tolerance of the reference
proc egal::protocol::within {measured reference relative {absolute 0}} {
    set limit [expr {max($relative * abs($reference), $absolute)}]
    return [expr {abs($measured - $reference) <= $limit}]
}

# both outputs within 10 % of VPC of the rails that value asks for
proc egal::protocol::settled {y y_n value vdd} {
    set high [expr {$value ? $vdd : 0.0}]
    set low  [expr {$value ? 0.0 : $vdd}]
    return [expr {abs($y - $high) <= 0.1 * $vdd && abs($y_n - $low) <= 0.1 * $vdd}]
}

# largest of a list of {value tag} pairs, the first of equal ones
proc egal::protocol::worst {pairs} {
    if {[llength $pairs] == 0} {
        error "no values to pick from"
    }
    set best [lindex $pairs 0]
    foreach pair [lrange $pairs 1 end] {
        if {[lindex $pair 0] > [lindex $best 0]} {
            set best $pair
        }
    }
    return $best
}

# The characteriser searches the arrival up to PC at VPC, half a ramp
# after PC's 50 % point, so a setup of minus half the ramp is its cap.
proc egal::protocol::at_cap {setup slew} {
    set half [expr {$slew / 0.6 / 2.0}]
    return [expr {abs($setup + $half) <= 1e-4 * $half}]
}

# Hold no later than PC at VPC (ns from PC's 50 % point). The Liberty
# prints five digits, so a value rounded up by one part in 1e5 passes.
proc egal::protocol::hold_in_protocol {hold slew} {
    set half [expr {$slew / 0.6 / 2.0}]
    return [expr {$hold <= $half * (1 + 1e-5)}]
}

# Energy of one cycle in the Liberty (fJ): the rise and fall energies (pJ)
# of the output that rises, weighted by the states in which each rises.
proc egal::protocol::cycle_energy {rise_y fall_y rise_y_n fall_y_n ones zeros} {
    if {$ones + $zeros == 0} {
        error "no states"
    }
    set y   [expr {$rise_y + $fall_y}]
    set y_n [expr {$rise_y_n + $fall_y_n}]
    return [expr {1e3 * ($ones * $y + $zeros * $y_n) / double($ones + $zeros)}]
}

# Figures of the flip run against its reference: outputs at mid-hold and
# the charge from PC over evaluate and hold. Disturbed when the outputs
# leave the evaluated state's rails or PC gives much more charge.
proc egal::protocol::disturbed {flip reference value vdd} {
    variable flip_charge
    set moved [expr {![settled [dict get $flip y] [dict get $flip y_n] $value $vdd]}]
    set extra [expr {[dict get $flip charge] / [dict get $reference charge] - 1.0}]
    return [list [expr {$moved || $extra > $flip_charge}] $moved $extra]
}

#-----------------------------------------------------------------------
# Decks
#-----------------------------------------------------------------------

# Times of one period (s) with equal quarters: idle, evaluate, hold and
# recover, after a lead of 1 ns.
proc egal::protocol::period {slew} {
    set quarter [expr {$slew / 0.6 * 1e-9}]
    set start 1e-9
    return [dict create quarter $quarter idle $start \
        evaluate [expr {$start + $quarter}] hold [expr {$start + 2 * $quarter}] \
        recover [expr {$start + 3 * $quarter}] end [expr {$start + 4 * $quarter}] \
        stop [expr {$start + 4 * $quarter + 2e-9}] \
        sample [expr {$start + 2.5 * $quarter}] \
        middle [expr {$start + 1.5 * $quarter}]]
}

# Piecewise-linear rail from its changes {time level ...} (s, 0 or 1), the
# rail starting low; each edge is centred on its time.
proc egal::protocol::rail {name node changes vdd} {
    variable edge
    set half [expr {$edge * 0.5e-9}]
    set text "$name $node 0 PWL( 0 0"
    set level 0
    foreach {time next} $changes {
        if {$next == $level} {
            continue
        }
        append text [format " %.9g %.6g %.9g %.6g" [expr {$time - $half}] [expr {$level * $vdd}] \
            [expr {$time + $half}] [expr {$next * $vdd}]]
        set level $next
    }
    return "$text )"
}

# Deck of several instances, each with its own rails, loads, PC and VDD.
# An instance is a dict: rails {PORT changes ...} and loads {Y pF Y_N pF}.
# Each instance k is measured at mid-hold (yk, ynk), for its energy and
# PC charge over evaluate and hold (ek, qk) and, with fall set, for the
# delay and 80 to 50 % time of the rising output at PC's fall (dfk, sfk).
proc egal::protocol::deck {title header netlist cell ports times vdd instances {fall {}}} {
    variable steps
    variable level_steps
    dict with times {}
    set lines [list "* $title" ".include $header" ".include $netlist" ".options reltol=1e-4" ""]
    set k 0
    foreach instance $instances {
        set nodes {}
        foreach port $ports {
            lappend nodes [expr {$port eq "VSS" ? 0 : "[string tolower $port]_$k"}]
        }
        lappend lines "X$k [join $nodes { }] $cell"
        foreach port [egal::cells::inputs $cell] {
            foreach rail [list $port ${port}_N] {
                set node [string tolower $rail]_$k
                set changes [expr {[dict exists $instance rails $rail] ? [dict get $instance rails $rail] : {}}]
                lappend lines [rail V$node $node $changes $vdd]
            }
        }
        foreach {output load} [dict get $instance loads] {
            lappend lines "C[string tolower $output]_$k [string tolower $output]_$k 0 ${load}p"
        }
        lappend lines [format "Vpc_%d pc_%d 0 PWL( 0 0 %.9g 0 %.9g %.6g %.9g %.6g %.9g 0 )" \
            $k $k $evaluate $hold $vdd $recover $vdd $end] "Vvdd_$k vdd_$k 0 $vdd" ""
        incr k
    }

    set step [expr {$quarter / ($fall eq "" ? $level_steps : $steps)}]
    lappend lines ".control" [format "tran %.6g %.9g 0 %.6g" $step $stop $step]
    set half [expr {$vdd / 2.0}]
    for {set k 0} {$k < [llength $instances]} {incr k} {
        lappend lines \
            "let e$k = -(v(pc_$k) * i(vpc_$k) + v(vdd_$k) * i(vvdd_$k))" \
            "let c$k = -i(vpc_$k)" \
            [format "meas tran y$k find v(y_$k) at=%.9g" $sample] \
            [format "meas tran yn$k find v(y_n_$k) at=%.9g" $sample] \
            [format "meas tran e$k integ e$k from=%.9g to=%.9g" $evaluate $recover] \
            [format "meas tran q$k integ c$k from=%.9g to=%.9g" $evaluate $recover]
        if {$fall ne ""} {
            set node [string tolower [lindex $fall $k]]_$k
            lappend lines \
                [format "meas tran df$k trig v(pc_$k) val=%.6g td=%.9g fall=1 targ v($node) val=%.6g td=%.9g fall=1" \
                     $half $recover $half $recover] \
                [format "meas tran sf$k trig v($node) val=%.6g td=%.9g fall=1 targ v($node) val=%.6g td=%.9g fall=1" \
                     [expr {0.8 * $vdd}] $recover $half $recover]
        }
    }
    lappend lines "echo bench done" "quit" ".endc" ".end"
    return [join $lines \n]\n
}

# Per instance: y, y_n (V), energy (fJ) and charge (fC) from a log, and
# with fall set the delay and transition (ns) of the output's fall.
proc egal::protocol::figures {text count {fall 0}} {
    set names {}
    for {set k 0} {$k < $count} {incr k} {
        lappend names y$k yn$k e$k q$k
        if {$fall} {
            lappend names df$k sf$k
        }
    }
    set values [egal::spice::measures $text $names]
    set result {}
    for {set k 0} {$k < $count} {incr k} {
        set row [dict create y [dict get $values y$k] y_n [dict get $values yn$k] \
            energy [expr {[dict get $values e$k] * 1e15}] \
            charge [expr {[dict get $values q$k] * 1e15}]]
        if {$fall} {
            dict set row delay [expr {[dict get $values df$k] * 1e9}]
            dict set row transition [expr {2.0 * [dict get $values sf$k] * 1e9}]
        }
        lappend result $row
    }
    return $result
}

proc egal::protocol::simulate {folder name deck count {fall 0}} {
    file mkdir $folder
    set path [file join $folder $name.sp]
    set handle [open $path w]
    puts -nonewline $handle $deck
    close $handle
    return [figures [egal::spice::run $path $folder] $count $fall]
}

# rail changes of every input for a legal state, held from mid-idle until
# release (s)
proc egal::protocol::legal {values times release} {
    set rails {}
    set arrival [expr {[dict get $times idle] + [dict get $times quarter] / 2.0}]
    foreach {input bit} $values {
        dict set rails [expr {$bit ? $input : "${input}_N"}] [list $arrival 1 $release 0]
    }
    return $rails
}

proc egal::protocol::state_text {values} {
    set parts {}
    foreach {input bit} $values {
        lappend parts $input=$bit
    }
    return [join $parts " "]
}

#-----------------------------------------------------------------------
# Report
#-----------------------------------------------------------------------

# volts with three decimals, never "-0.000"
proc egal::protocol::volts {value} {
    set text [format %.3f $value]
    if {$text eq "-0.000"} {
        set text 0.000
    }
    return $text
}

proc egal::protocol::line {check subject measured liberty result} {
    puts [format "%-7s %-30s %-44s %-34s %s" $check $subject $measured $liberty $result]
    flush stdout
    if {$result eq "FAIL"} {
        variable failures
        incr failures
    }
}

#-----------------------------------------------------------------------
# Checks
#-----------------------------------------------------------------------

# Context of one cell at one corner: Liberty, header, netlist, ports.
proc egal::protocol::context {options corner cell} {
    variable cache
    set settings [egal::liberty::corner $corner]
    set path [file join [dict get $options lib] [dict get $settings library].lib]
    if {![dict exists $cache $path]} {
        set library [library $path]
        set voltage [attribute [dict get $library body] nom_voltage]
        if {![egal::spice::is_number $voltage] || abs($voltage - [dict get $settings vdd]) > 1e-6} {
            error "'$path' is for $voltage V, corner $corner is [dict get $settings vdd] V"
        }
        dict set cache $path $library
    }
    set folder [file join [dict get $options dir] $corner]
    file mkdir $folder
    set netlist [file normalize [file join [dict get $options netlists] $cell.spice]]
    return [dict create library [dict get $cache $path] corner $corner \
        vdd [dict get $settings vdd] folder $folder netlist $netlist \
        ports [egal::liberty::ports $netlist $cell] \
        header [egal::spice::header [dict get $settings process] [dict get $settings temp] \
                    [dict get $settings vdd] $folder]]
}

# Setup: the true rail arrives at the Liberty's setup point, and a
# further 30 % of PC's full ramp later, every other rail legal from idle.
proc egal::protocol::check_setup {options cell} {
    variable slew
    variable load
    variable lateness
    set context [context $options tt $cell]
    dict with context {}
    set times [period $slew]
    set function [function $library $cell]
    set instances {}
    set cases {}
    foreach input [egal::cells::inputs $cell] {
        set setup [lookup [table $library $cell $input {timing setup_rising rise_constraint}] $slew]
        foreach state [egal::liberty::states $cell] {
            lassign $state number values
            if {![dict get $values $input]} {
                continue
            }
            set expected [function_value $function $values]
            foreach late [list 0 $lateness] {
                set arrival [expr {[dict get $times middle] - $setup * 1e-9 + $late * [dict get $times quarter]}]
                set rails [legal $values $times [dict get $times recover]]
                dict set rails $input [list $arrival 1 [dict get $times recover] 0]
                lappend instances [dict create rails $rails loads [list Y $load Y_N $load]]
                lappend cases [list $input $number $values $expected $setup $late \
                    [expr {($arrival - [dict get $times middle]) * 1e9}]]
            }
        }
    }
    set rows [simulate $folder setup_$cell [deck "protocol setup: $cell" $header $netlist $cell \
        $ports $times $vdd $instances] [llength $instances]]

    foreach case $cases row $rows {
        lassign $case input number values expected setup late arrival
        set good [settled [dict get $row y] [dict get $row y_n] $expected $vdd]
        set measured [format "at %+.3f ns: Y %s Y_N %s V %.1f fJ" $arrival \
            [volts [dict get $row y]] [volts [dict get $row y_n]] [dict get $row energy]]
        set note [expr {[at_cap $setup $slew] ? " (cap at VPC)" : ""}]
        set subject "$cell $input state $number"
        if {$late == 0} {
            line setup $subject $measured [format "setup %.3f ns%s Y=%d" $setup $note $expected] [verdict $good]
        } else {
            line late $subject $measured [format "+%d %% of ramp, Y=%d" [expr {round($late * 100)}] $expected] \
                [expr {$good ? "INFO correct" : "INFO wrong"}]
        }
    }
}

# Hold: every rail falls to null as PC reaches VPC, in every state, and
# the Liberty's hold of each true rail is no later than that.
proc egal::protocol::check_hold {options cell corner} {
    variable slew
    variable load
    set context [context $options $corner $cell]
    dict with context {}
    set times [period $slew]
    set function [function $library $cell]

    foreach input [egal::cells::inputs $cell] {
        set hold [lookup [table $library $cell $input {timing hold_rising fall_constraint}] $slew]
        line hold "$cell $input $corner" [format "protocol null by %+.3f ns" [expr {$slew / 0.6 / 2.0}]] \
            [format "hold %.3f ns" $hold] [verdict [hold_in_protocol $hold $slew]]
    }

    set instances {}
    set states [egal::liberty::states $cell]
    foreach state $states {
        lassign $state number values
        lappend instances [dict create rails [legal $values $times [dict get $times hold]] \
            loads [list Y $load Y_N $load]]
    }
    set rows [simulate $folder hold_$cell [deck "protocol hold: $cell at $corner" $header $netlist \
        $cell $ports $times $vdd $instances] [llength $instances]]
    foreach state $states row $rows {
        lassign $state number values
        set expected [function_value $function $values]
        set good [settled [dict get $row y] [dict get $row y_n] $expected $vdd]
        line hold "$cell $corner state $number ([state_text $values])" \
            [format "null at VPC: Y %s Y_N %s V" [volts [dict get $row y]] [volts [dict get $row y_n]]] \
            "Y=$expected" [verdict $good]
    }
}

# Flip: egal_and2 with A = B = 1, pair B changed to 0 in hold, against
# the same cycle without the change.
proc egal::protocol::check_flip {options} {
    variable slew
    variable load
    variable flip_delay
    set cell egal_and2
    set context [context $options tt $cell]
    dict with context {}
    set times [period $slew]
    set values {A 1 B 1}
    set expected [function_value [function $library $cell] $values]
    set recover [dict get $times recover]
    set reference [legal $values $times $recover]
    set flip $reference
    set change [expr {[dict get $times hold] + $flip_delay * [dict get $times quarter]}]
    dict set flip B [list [lindex [dict get $reference B] 0] 1 $change 0]
    dict set flip B_N [list $change 1 $recover 0]
    set instances [list [dict create rails $reference loads [list Y $load Y_N $load]] \
                        [dict create rails $flip loads [list Y $load Y_N $load]]]
    lassign [simulate $folder flip_$cell [deck "protocol flip: $cell" $header $netlist $cell \
        $ports $times $vdd $instances] 2] steady changed
    lassign [disturbed $changed $steady $expected $vdd] pass moved extra
    line flip "$cell tt state 3, B flips" \
        [format "Y %s Y_N %s V, %.2f fC %.1f fJ" [volts [dict get $changed y]] \
            [volts [dict get $changed y_n]] [dict get $changed charge] [dict get $changed energy]] \
        [format "steady %s/%s V %.2f fC %.1f fJ" [volts [dict get $steady y]] \
            [volts [dict get $steady y_n]] [dict get $steady charge] [dict get $steady energy]] \
        [expr {$pass ? "PASS disturbed" : "FAIL undisturbed"}]
    return [dict create steady $steady changed $changed extra $extra moved $moved]
}

# PC-fall arc: every state of egal_and2, inputs null from VPC, the rising
# output at the table's load and the other at the smallest.
proc egal::protocol::check_fall {options} {
    variable slew
    variable load
    variable side
    variable arc_relative
    variable arc_absolute
    set cell egal_and2
    set context [context $options tt $cell]
    dict with context {}
    set times [period $slew]
    set function [function $library $cell]
    set states [egal::liberty::states $cell]
    set instances {}
    set rising {}
    foreach state $states {
        lassign $state number values
        set output [expr {[function_value $function $values] ? "Y" : "Y_N"}]
        set other [expr {$output eq "Y" ? "Y_N" : "Y"}]
        lappend instances [dict create rails [legal $values $times [dict get $times hold]] \
            loads [list $output $load $other $side]]
        lappend rising $output
    }
    set rows [simulate $folder fall_$cell [deck "protocol fall: $cell" $header $netlist $cell \
        $ports $times $vdd $instances $rising] [llength $instances] 1]

    foreach output {Y Y_N} {
        foreach {key group} {delay cell_fall transition fall_transition} {
            set pairs {}
            foreach state $states row $rows out $rising {
                if {$out eq $output} {
                    lappend pairs [list [dict get $row $key] [lindex $state 0]]
                }
            }
            lassign [worst $pairs] measured number
            set liberty [lookup [table $library $cell $output [list timing combinational $group]] $slew $load]
            line fall "$cell $output $group" [format "%.4f ns (state %d)" $measured $number] \
                [format "%.4f ns" $liberty] \
                [verdict [within $measured $liberty $arc_relative $arc_absolute]]
        }
    }
}

# Energy: the Liberty's cycle at the check point against the bench's Eav.
proc egal::protocol::check_energy {options} {
    variable slew
    variable load
    variable frequency
    variable energy_tolerance
    set cell egal_and2
    set context [context $options tt $cell]
    dict with context {}
    set function [function $library $cell]
    set ones 0
    set zeros 0
    foreach state [egal::liberty::states $cell] {
        if {[function_value $function [lindex $state 1]]} {
            incr ones
        } else {
            incr zeros
        }
    }
    set energies {}
    foreach output {Y Y_N} {
        foreach group {rise_power fall_power} {
            lappend energies [lookup [table $library $cell $output [list internal_power $group]] $slew $load]
        }
    }
    set liberty [cycle_energy {*}$energies $ones $zeros]

    set bench [file join $folder energy_$cell]
    set script [file join $egal::protocol::here energy.tcl]
    if {[catch {exec [info nameofexecutable] $script $cell -freq $frequency -dir $bench \
                    -netlist $netlist 2>@1} text]} {
        error "energy bench failed: $text"
    }
    set eav [bench_energy $text]
    line energy "$cell tt $frequency MHz" [format "bench Eav %.3f fJ" $eav] \
        [format "Liberty %.3f fJ (%+.1f %%)" $liberty [expr {100.0 * ($liberty / $eav - 1)}]] \
        [verdict [within $liberty $eav $energy_tolerance]]
}

# Eav (fJ) of an energy bench output, which must report no output errors
proc egal::protocol::bench_energy {text} {
    set values [egal::spice::measures $text {eav_fj output_errors}]
    if {[dict get $values output_errors] != 0} {
        error "energy bench saw [dict get $values output_errors] output errors"
    }
    return [expr {double([dict get $values eav_fj])}]
}

#-----------------------------------------------------------------------
# Command line
#-----------------------------------------------------------------------

proc egal::protocol::main {argv} {
    variable failures 0
    set root [file dirname $egal::protocol::here]
    set options [dict create lib [file join $root build lib] \
        netlists [file join $root build extracted] dir [file join $root build protocol]]
    set checks {}
    set all {setup hold flip fall energy}
    for {set k 0} {$k < [llength $argv]} {incr k} {
        set word [lindex $argv $k]
        if {$word in {-lib -netlists -dir}} {
            if {$k + 1 >= [llength $argv]} {
                error "$word needs a value"
            }
            dict set options [string range $word 1 end] [file normalize [lindex $argv [incr k]]]
        } elseif {$word in $all} {
            lappend checks $word
        } else {
            error "usage: protocol.tcl ?-lib FOLDER? ?-netlists FOLDER? ?-dir FOLDER? ?[join $all |] ...?"
        }
    }
    if {[llength $checks] == 0} {
        set checks $all
    }
    set cells [dict keys $egal::cells::functions]

    foreach check $checks {
        switch -- $check {
            setup {
                foreach cell $cells {
                    check_setup $options $cell
                }
            }
            hold {
                foreach corner {tt ss} {
                    foreach cell $cells {
                        check_hold $options $cell $corner
                    }
                }
            }
            flip   {check_flip $options}
            fall   {check_fall $options}
            energy {check_energy $options}
        }
    }
    return $failures
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {egal::protocol::main $argv} failures]} {
        puts stderr "protocol.tcl: $failures"
        exit 1
    }
    exit [expr {$failures > 0}]
}
