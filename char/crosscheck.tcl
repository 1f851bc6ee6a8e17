#=======================================================================
# crosscheck.tcl    Magic rail capacitance against OpenRCX
#=======================================================================

namespace eval egal::crosscheck {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]

    # A rail within 0.80 to 1.25 of Magic, so a factor of 2 either way
    # fails. A swapped rail turns its pair's difference round and misses
    # the share by at least twice what is allowed.
    variable count       3
    variable ratio_low   0.80
    variable ratio_high  1.25
    variable share       0.50
}
source [file join $egal::crosscheck::here pairs.tcl]

#-----------------------------------------------------------------------
# SPEF
#-----------------------------------------------------------------------

proc egal::crosscheck::Unescape {name} {
    regsub -all {\\(.)} $name {\1} name
    return $name
}

# farads of one SPEF capacitance unit
proc egal::crosscheck::Unit {value unit} {
    set scale [dict create PF 1e-12 FF 1e-15]
    set unit [string toupper $unit]
    if {![dict exists $scale $unit] || ![string is double -strict $value] || $value <= 0} {
        error "C_UNIT '$value $unit' is not understood"
    }
    return [expr {$value * [dict get $scale $unit]}]
}

# Returns a dict: net name -> {total F couplings N}. Every line must be
# understood, and each net's total must equal the sum of its *CAP lines.
proc egal::crosscheck::read_spef {path} {
    if {![file isfile $path]} {
        error "$path: no such SPEF"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle

    set header {*SPEF *DESIGN *DATE *VENDOR *PROGRAM *VERSION *DESIGN_FLOW *DIVIDER
        *DELIMITER *BUS_DELIMITER *T_UNIT *R_UNIT *L_UNIT}
    set unit   ""
    set names  [dict create]
    set nets   [dict create]
    set net    ""
    set state  top
    set number 0
    foreach line [split $text \n] {
        incr number
        set where "$path line $number"
        set line [string trim $line]
        if {$line eq "" || [string match //* $line]} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        set keyword [lindex $fields 0]

        # start of a net
        if {$keyword eq "*D_NET"} {
            if {$state in {conn cap res}} {
                error "$where: *D_NET inside net $net, which has no *END"
            }
            if {$unit eq ""} {
                error "$where: *D_NET before *C_UNIT"
            }
            if {[llength $fields] != 3 || ![string is double -strict [lindex $fields 2]]} {
                error "$where: expected *D_NET NET TOTAL: '$line'"
            }
            set net [lindex $fields 1]
            if {[regexp {^\*(\d+)$} $net -> index]} {
                if {![dict exists $names $index]} {
                    error "$where: *$index is not in the *NAME_MAP"
                }
                set net [dict get $names $index]
            } else {
                set net [Unescape $net]
            }
            if {[dict exists $nets $net]} {
                error "$where: net $net has a second *D_NET"
            }
            dict set nets $net [dict create total [expr {[lindex $fields 2] * $unit}] couplings 0 sum 0.0]
            set state net
            continue
        }

        # sections of a net
        if {$state in {net conn cap res}} {
            switch -- $keyword {
                *CONN {set state conn; continue}
                *CAP  {set state cap;  continue}
                *RES  {set state res;  continue}
                *END {
                    set entry [dict get $nets $net]
                    set total [dict get $entry total]
                    set sum [dict get $entry sum]
                    if {abs($sum - $total) > 1e-4 * abs($total) + 1e-21} {
                        error "$path: net $net totals [expr {$total * 1e15}] fF but its *CAP lines sum to\
                            [expr {$sum * 1e15}] fF"
                    }
                    dict set nets $net [dict remove $entry sum]
                    set state top
                    continue
                }
            }
            switch -- $state {
                conn {
                    if {$keyword ni {*P *I} || [llength $fields] < 3 || [lindex $fields 2] ni {I O B}} {
                        error "$where: expected *P or *I, a name and a direction: '$line'"
                    }
                }
                cap {
                    set count [llength $fields]
                    if {$count ni {3 4} || ![string is integer -strict $keyword]
                        || ![string is double -strict [lindex $fields end]]} {
                        error "$where: expected a capacitor: '$line'"
                    }
                    set farads [expr {[lindex $fields end] * $unit}]
                    dict with nets $net {
                        set sum [expr {$sum + $farads}]
                        if {$count == 4} {
                            incr couplings
                        }
                    }
                }
                res {
                    if {[llength $fields] != 4 || ![string is integer -strict $keyword]
                        || ![string is double -strict [lindex $fields end]]} {
                        error "$where: expected a resistor: '$line'"
                    }
                }
                default {
                    error "$where: expected *CONN, *CAP, *RES or *END: '$line'"
                }
            }
            continue
        }

        # header and name map
        if {$keyword eq "*C_UNIT"} {
            if {[llength $fields] != 3 || [catch {Unit {*}[lrange $fields 1 2]} unit]} {
                error "$where: expected *C_UNIT VALUE UNIT: '$line'"
            }
            continue
        }
        if {$keyword in $header} {
            continue
        }
        if {$keyword in {*NAME_MAP *PORTS *POWER_NETS *GROUND_NETS}} {
            set state [string tolower [string range $keyword 1 end]]
            continue
        }
        if {$state eq "name_map" && [llength $fields] == 2 && [regexp {^\*(\d+)$} $keyword -> index]} {
            dict set names $index [Unescape [lindex $fields 1]]
            continue
        }
        if {$state eq "ports" && [llength $fields] >= 2 && [lindex $fields 1] in {I O B}} {
            continue
        }
        if {$state in {power_nets ground_nets} && [string index $keyword 0] ne "*"} {
            continue
        }
        error "$where: not understood: '$line'"
    }
    if {$state ne "top"} {
        error "$path: net $net has no *END"
    }
    if {[dict size $nets] == 0} {
        error "$path: no *D_NET"
    }
    return $nets
}

#-----------------------------------------------------------------------
# Magic's routing part
#-----------------------------------------------------------------------

# Every egal output pair as a dict: true complement driver cell and
# magic {RAIL F ...}, the rail's total in the flat netlist less the own
# wiring of each cell pin on it.
proc egal::crosscheck::magic_rails {flat verilog cells} {
    set design    [egal::pairs::read_verilog $verilog]
    set instances [dict get $design instances]
    set netlist   [egal::capacitance::read_netlist $flat $egal::pairs::floating]
    set sums      [egal::pairs::couplings $netlist]

    set own [dict create]
    set found {}
    foreach pair [egal::pairs::pairs $design] {
        lassign $pair true complement driver
        if {$driver eq ""} {
            continue
        }
        set magic [dict create]
        foreach rail [list $true $complement] pin {Y Y_N} {
            if {![dict exists $sums $rail]} {
                error "$flat: no net $rail"
            }
            set total [egal::pairs::total [dict get $sums $rail]]
            foreach entry [list [list $driver $pin] {*}[egal::pairs::receivers $design $rail]] {
                lassign $entry name port
                set cell [dict get $instances $name cell]
                if {![dict exists $own $cell]} {
                    dict set own $cell [egal::pairs::cell_capacitance [file join $cells $cell.spice]]
                }
                set total [expr {$total - [egal::pairs::wiring [dict get $own $cell] $port]}]
            }
            dict set magic $rail $total
        }
        lappend found [dict create true $true complement $complement driver $driver \
            cell [dict get $instances $driver cell] magic $magic]
    }
    if {[llength $found] == 0} {
        error "$verilog: no egal output pair"
    }
    return $found
}

#-----------------------------------------------------------------------
# Comparison
#-----------------------------------------------------------------------

# true rail less complement, as a share of the pair's mean
proc egal::crosscheck::relative {values true complement} {
    set a [dict get $values $true]
    set b [dict get $values $complement]
    if {$a + $b <= 0} {
        error "pair $true / $complement has no positive capacitance"
    }
    return [expr {2.0 * ($a - $b) / ($a + $b)}]
}

# The count pairs whose rails differ most in Magic, largest first; a
# tie keeps the order given.
proc egal::crosscheck::pick {pairs count} {
    if {[llength $pairs] < $count} {
        error "[llength $pairs] output pairs, $count needed"
    }
    set ranked {}
    set index 0
    foreach pair $pairs {
        set share [relative [dict get $pair magic] [dict get $pair true] [dict get $pair complement]]
        lappend ranked [list [expr {abs($share)}] $index $pair]
        incr index
    }
    set ranked [lsort -real -decreasing -index 0 [lsort -integer -index 1 $ranked]]
    return [lmap item [lrange $ranked 0 [expr {$count - 1}]] {lindex $item 2}]
}

# A pair with its OpenRCX rails, ratios, shares and misses added
proc egal::crosscheck::judge {pair nets} {
    variable ratio_low
    variable ratio_high
    variable share
    dict with pair {}
    set misses {}
    set rcx [dict create]
    set ratios [dict create]
    foreach rail [list $true $complement] {
        if {![dict exists $nets $rail]} {
            error "net $rail is not in the SPEF"
        }
        set farads [dict get $nets $rail total]
        set reference [dict get $magic $rail]
        if {$reference <= 0} {
            error "rail $rail has no positive routing part in Magic ([expr {$reference * 1e15}] fF)"
        }
        set ratio [expr {$farads / $reference}]
        dict set rcx $rail $farads
        dict set ratios $rail $ratio
        if {$ratio < $ratio_low} {
            lappend misses "$rail low"
        } elseif {$ratio > $ratio_high} {
            lappend misses "$rail high"
        }
    }
    set magic_share [relative $magic $true $complement]
    set rcx_share   [relative $rcx $true $complement]
    if {$magic_share * $rcx_share <= 0} {
        lappend misses "$true / $complement difference not of Magic's sign"
    } elseif {abs($rcx_share - $magic_share) > $share * abs($magic_share)} {
        lappend misses "$true / $complement difference off by more than [expr {round($share * 100)}] %"
    }
    return [dict merge $pair [dict create rcx $rcx ratios $ratios magic_share $magic_share \
        rcx_share $rcx_share misses $misses]]
}

#-----------------------------------------------------------------------
# Report
#-----------------------------------------------------------------------

proc egal::crosscheck::table {results} {
    variable ratio_low
    variable ratio_high
    variable share
    set line [format "%-10s %-12s %10s %11s %7s  %s" pair rail "Magic fF" "OpenRCX fF" ratio check]
    set text "$line\n[string repeat - [string length $line]]\n"
    set all {}
    foreach result $results {
        dict with result {}
        set label $true
        foreach rail [list $true $complement] {
            set ratio [dict get $ratios $rail]
            set check [expr {$ratio < $ratio_low ? "low" : $ratio > $ratio_high ? "high" : "ok"}]
            append text [format "%-10s %-12s %10.3f %11.3f %7.3f  %s\n" $label $rail \
                [expr {[dict get $magic $rail] * 1e15}] [expr {[dict get $rcx $rail] * 1e15}] $ratio $check]
            set label ""
        }
        set check [expr {[lsearch -glob $misses "*difference*"] >= 0 ? "miss" : "ok"}]
        append text [format "%-10s %-12s %+10.3f %+11.3f %7s  %s\n" "" "diff/mean" \
            $magic_share $rcx_share "" $check]
        lappend all {*}$misses
    }
    append text "\nrails within [format %.2f $ratio_low] to [format %.2f $ratio_high] of Magic;\
        differences as a share of the pair's mean, same sign, within [expr {round($share * 100)}] % of Magic's\n"
    if {[llength $all] == 0} {
        append text "verdict: PASS, [expr {2 * [llength $results]}] rails and [llength $results] pairs agree\n"
    } else {
        append text "verdict: MISS, [llength $all]: [join $all {; }]\n"
    }
    return $text
}

#-----------------------------------------------------------------------
# Command line
#-----------------------------------------------------------------------

# Returns {text passed}; an unreadable input is an error.
proc egal::crosscheck::run {options} {
    variable count
    dict with options {}
    set pairs [magic_rails $flat $verilog $cells]
    set nets [read_spef $spef]
    set results [lmap pair [pick $pairs $count] {judge $pair $nets}]
    set passed 1
    foreach result $results {
        if {[llength [dict get $result misses]] > 0} {
            set passed 0
        }
    }
    return [list [table $results] $passed]
}

proc egal::crosscheck::main {argv} {
    variable root
    set options [dict create \
        flat    [file join $root build block pe.spice] \
        verilog [file join $root block pe.v] \
        cells   [file join $root build extracted] \
        spef    [file join $root build block pe.spef] \
        report  [file join $root build block crosscheck.txt]]
    if {[llength $argv] % 2} {
        error "usage: crosscheck.tcl ?-flat FILE? ?-verilog FILE? ?-cells FOLDER? ?-spef FILE? ?-report FILE?"
    }
    foreach {key value} $argv {
        set key [string trimleft $key -]
        if {![dict exists $options $key]} {
            error "unknown option -$key, expected one of -[join [dict keys $options] {, -}]"
        }
        dict set options $key $value
    }

    # an old report must not outlive a run that fails to read its inputs
    set report [dict get $options report]
    file delete -force $report
    lassign [run $options] text passed
    set header "# generated by char/crosscheck.tcl from [dict get $options flat] and [dict get $options spef]\n"
    file mkdir [file dirname $report]
    set handle [open $report.partial w]
    puts -nonewline $handle "$header\n$text"
    close $handle
    file rename -force $report.partial $report
    puts -nonewline $text
    return $passed
}

# Exit 1 when an input cannot be read, 3 when the extractions disagree.
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {egal::crosscheck::main $argv} passed]} {
        puts stderr "crosscheck.tcl: $passed"
        exit 1
    }
    exit [expr {$passed ? 0 : 3}]
}
