#=======================================================================
# capacitance.tcl    rail capacitance of dual-rail pairs, by neighbour
#=======================================================================

namespace eval egal::capacitance {
    variable rail other_rail
}
source [file join [file dirname [file normalize [info script]]] spice.tcl]

#-----------------------------------------------------------------------
# Values
#-----------------------------------------------------------------------

# femtofarads with three decimals, never "-0.000"
proc egal::capacitance::femto {farads} {
    set text [format %.3f [expr {$farads * 1e15}]]
    if {$text eq "-0.000"} {
        set text 0.000
    }
    return $text
}

#-----------------------------------------------------------------------
# Netlist
#-----------------------------------------------------------------------

# logical lines with their first line number, continuations joined
proc egal::capacitance::lines {text} {
    set logical {}
    set number 0
    foreach line [split $text \n] {
        incr number
        regsub {\s\$\s.*$} $line "" line
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $logical] == 0} {
                error "line $number: continuation without a line before it"
            }
            lassign [lindex $logical end] first previous
            lset logical end [list $first "$previous [string range $line 1 end]"]
            continue
        }
        lappend logical [list $number $line]
    }
    return $logical
}

# terminal nets of a device line; parameters hold an equals sign
proc egal::capacitance::terminals {fields} {
    set kind [string toupper [string index [lindex $fields 0] 0]]
    set positional {}
    foreach field [lrange $fields 1 end] {
        if {[string first = $field] < 0} {
            lappend positional $field
        }
    }
    switch -- $kind {
        X - M {
            if {[llength $positional] < 3} {
                error "device needs terminals and a model"
            }
            return [lrange $positional 0 end-1]
        }
        R - D - L {
            if {[llength $positional] < 2} {
                error "device needs two terminals"
            }
            return [lrange $positional 0 1]
        }
    }
    error "element type '$kind' is not supported"
}

# Returns a dict: cell, ports, nets (every port and device terminal)
# and capacitors as {net net farads line}. A net on no port and no
# device is an error unless it matches one of the glob patterns of
# floating (metal that is tied to nothing).
proc egal::capacitance::read_netlist {path {floating {}}} {
    if {![file isfile $path]} {
        error "$path: no such netlist"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle

    set cell ""
    set ports {}
    set nets [dict create]
    set capacitors {}
    set inside 0
    set ended 0
    foreach entry [lines $text] {
        lassign $entry number line
        set fields [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $fields 0]]
        set where "$path line $number"

        # cards
        if {$keyword eq ".subckt"} {
            if {$cell ne ""} {
                error "$where: a second .subckt, only one cell is read"
            }
            if {[llength $fields] < 2} {
                error "$where: .subckt without a name"
            }
            set cell [lindex $fields 1]
            foreach port [lrange $fields 2 end] {
                if {[string first = $port] >= 0} {
                    break
                }
                lappend ports $port
                dict set nets $port 1
            }
            set inside 1
            continue
        }
        if {$keyword eq ".ends"} {
            if {!$inside} {
                error "$where: .ends without .subckt"
            }
            set inside 0
            set ended 1
            continue
        }
        if {[string index $keyword 0] eq "."} {
            continue
        }
        if {!$inside} {
            error "$where: element outside the .subckt: $line"
        }

        # capacitors
        if {[string index $keyword 0] eq "c"} {
            if {[llength $fields] != 4} {
                error "$where: capacitor needs a name, two nets and a value: $line"
            }
            lassign $fields name first second text
            if {[catch {egal::spice::number $text} farads]} {
                error "$where: capacitor $name $farads"
            }
            if {$first eq $second} {
                error "$where: capacitor $name joins net '$first' to itself"
            }
            lappend capacitors [list $first $second $farads $number]
            continue
        }

        # devices
        if {[catch {terminals $fields} terminals]} {
            error "$where: $terminals: $line"
        }
        foreach net $terminals {
            dict set nets $net 1
        }
    }

    if {$cell eq ""} {
        error "$path: no .subckt"
    }
    if {!$ended} {
        error "$path: .subckt $cell has no .ends"
    }
    foreach capacitor $capacitors {
        lassign $capacitor first second farads number
        foreach net [list $first $second] {
            if {![dict exists $nets $net] && ![Matches $net $floating]} {
                error "$path line $number: net '$net' is neither a port of $cell nor on any device"
            }
        }
    }
    return [dict create cell $cell ports $ports nets [dict keys $nets] \
        capacitors $capacitors]
}

proc egal::capacitance::Matches {net patterns} {
    foreach pattern $patterns {
        if {[string match $pattern $net]} {
            return 1
        }
    }
    return 0
}

#-----------------------------------------------------------------------
# Pairs
#-----------------------------------------------------------------------

# true rails of every port P that has a port P_N, in port order
proc egal::capacitance::pairs {netlist} {
    set ports [dict get $netlist ports]
    set found {}
    foreach port $ports {
        if {[lsearch -exact $ports ${port}_N] >= 0} {
            lappend found $port
        }
    }
    if {[llength $found] == 0} {
        error "cell [dict get $netlist cell] has no dual-rail pair (no ports P and P_N)"
    }
    return $found
}

# neighbours of a pair: the other rail, the remaining ports in order,
# then internal nodes
proc egal::capacitance::neighbours {netlist true} {
    variable rail
    set pair [list $true ${true}_N]
    set ports [dict get $netlist ports]
    set order [list $rail]
    foreach port $ports {
        if {$port ni $pair} {
            lappend order $port
        }
    }
    foreach net [lsort -dictionary [dict get $netlist nets]] {
        if {$net ni $ports} {
            lappend order $net
        }
    }
    return $order
}

# farads from one rail to each neighbour
proc egal::capacitance::per_neighbour {netlist true rail_net} {
    variable rail
    set pair [list $true ${true}_N]
    set sums [dict create]
    foreach neighbour [neighbours $netlist $true] {
        dict set sums $neighbour 0.0
    }
    foreach capacitor [dict get $netlist capacitors] {
        lassign $capacitor first second farads
        if {$first eq $rail_net} {
            set other $second
        } elseif {$second eq $rail_net} {
            set other $first
        } else {
            continue
        }
        if {$other in $pair} {
            set other $rail
        }
        dict set sums $other [expr {[dict get $sums $other] + $farads}]
    }
    return $sums
}

# Returns a dict: rows of {neighbour true complement difference} in
# farads, the totals, and the neighbour with the largest |difference|.
# The first row wins a tie.
proc egal::capacitance::compare {netlist true} {
    set ctrue [per_neighbour $netlist $true $true]
    set ccomp [per_neighbour $netlist $true ${true}_N]
    set rows {}
    set total_true 0.0
    set total_comp 0.0
    set worst ""
    set largest -1.0
    foreach neighbour [neighbours $netlist $true] {
        set a [dict get $ctrue $neighbour]
        set b [dict get $ccomp $neighbour]
        set difference [expr {$a - $b}]
        lappend rows [list $neighbour $a $b $difference]
        set total_true [expr {$total_true + $a}]
        set total_comp [expr {$total_comp + $b}]
        if {abs($difference) > $largest} {
            set largest [expr {abs($difference)}]
            set worst $neighbour
        }
    }
    return [dict create rows $rows total [list $total_true $total_comp] \
        worst $worst largest $largest]
}

#-----------------------------------------------------------------------
# Report
#-----------------------------------------------------------------------

proc egal::capacitance::report {netlist} {
    set cell [dict get $netlist cell]
    set text ""
    set summary ""
    foreach true [pairs $netlist] {
        set result [compare $netlist $true]
        set width 11
        foreach row [dict get $result rows] {
            set width [expr {max($width, [string length [lindex $row 0]])}]
        }
        set line [format "%-*s  %9s  %9s  %9s" $width neighbour $true ${true}_N difference]

        append text "$cell  $true / ${true}_N  (fF)\n\n"
        append text "$line\n"
        append text "[string repeat - [string length $line]]\n"
        foreach row [dict get $result rows] {
            lassign $row neighbour a b difference
            append text [format "%-*s  %9s  %9s  %9s\n" $width $neighbour \
                [femto $a] [femto $b] [femto $difference]]
        }
        lassign [dict get $result total] a b
        append text "[string repeat - [string length $line]]\n"
        append text [format "%-*s  %9s  %9s  %9s\n\n" $width total \
            [femto $a] [femto $b] [femto [expr {$a - $b}]]]

        append summary "$cell.max_diff_${true}_fF = [femto [dict get $result largest]]\n"
        append summary "$cell.max_diff_neighbour_${true} = [dict get $result worst]\n"
    }
    return "$text$summary"
}

#-----------------------------------------------------------------------
# Command line
#-----------------------------------------------------------------------

# Every netlist is read before anything is printed, so a bad one leaves
# no partial report behind.
proc egal::capacitance::main {paths} {
    if {[llength $paths] == 0} {
        error "usage: tclsh capacitance.tcl NETLIST ..."
    }
    set reports {}
    foreach path $paths {
        set netlist [read_netlist $path]
        if {[catch {report $netlist} text]} {
            error "$path: $text"
        }
        lappend reports $text
    }
    puts -nonewline [join $reports \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {egal::capacitance::main $argv} message]} {
        puts stderr "capacitance: $message"
        exit 1
    }
}
