#=======================================================================
# pairs.test    rail capacitance of the block's dual-rail pairs
#=======================================================================

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases pairs]
set shape_cases [file join $root tests cases shapes]
source [file join $root char pairs.tcl]

proc near {value expected {tolerance 1e-6}} {
    expr {abs($value - $expected) <= $tolerance * max(1.0, abs($expected))}
}

proc femto {farads} {
    format %.4f [expr {$farads * 1e15}]
}

proc options {args} {
    global cases shape_cases
    dict merge [dict create flat [file join $cases small.spice] verilog [file join $cases small.v] \
        cells [file join $cases cells] egal_lib [file join $cases egal.lib] \
        kit_lib [file join $cases kit.lib] sensitivity [file join $cases sensitivity.txt] \
        shapes [file join $shape_cases small.txt] \
        magic_tech [file join $shape_cases extract.tech]] $args
}

proc result {results true} {
    foreach result $results {
        if {[dict get $result true] eq $true} {
            return $result
        }
    }
    error "no pair $true"
}

# the fixture with every line that matches pattern taken out
proc without {pattern} {
    global cases
    set handle [open [file join $cases small.spice]]
    set text [read $handle]
    close $handle
    set kept [lsearch -all -inline -not -regexp [split $text \n] $pattern]
    makeFile [join $kept \n] small_without.spice
}

# the fixture with lines added before its .ends
proc with {lines} {
    set path [without {^\.ends}]
    set handle [open $path a]
    puts $handle "$lines\n.ends"
    close $handle
    return $path
}

# a sensitivity table of egal_buf with Eav 4 fJ and one load's a and b
proc table {load a b} {
    set text "# cell load a_fj b_fj ned_pct eav_fj hand_fj\negal_buf baseline 0 0 1.0 4.0 -\n"
    foreach row {ground own next opposite previous} {
        if {$row eq $load} {
            append text "egal_buf $row $a $b 1.0 4.0 -\n"
        } else {
            append text "egal_buf $row 0 0 1.0 4.0 -\n"
        }
    }
    makeFile $text table_$load.txt
}

proc lags {values} {
    lmap lag {own next opposite previous} {femto [dict get $values $lag]}
}

#-----------------------------------------------------------------------
# Pairs and components
#-----------------------------------------------------------------------

test pairs-1 {output pairs with their drivers, block inputs on PC3} -body {
    lsort [egal::pairs::pairs [egal::pairs::read_verilog [file join $cases small.v]]]
} -result {{a a_n {} 3} {p p_n x_one 0} {q q_n x_two 1}}

# p: VSS 2, VDD 0.3, PC0 0.6, PC1 0.4, q 0.3, a 0.2, partner 0.5, own 0.05,
# internal of x_two 0.02, z 0.07; pins 1.1 - (0.2 + 0.1 + 0.1) = 0.7
test components-1 {hand-summed components of the true rail} -body {
    set part [dict get [result [egal::pairs::analyse [options]] p] parts p]
    lmap key {VSS VDD PC0 PC1 rail:q rail:a partner own internal:1 static pins fill} {
        femto [dict get $part $key]
    }
} -result {2.0000 0.3000 0.6000 0.4000 0.3000 0.2000 0.5000 0.0500 0.0200 0.0700 0.7000 0.0000}

# p_n: VSS 2.5, PC0 0.6, q_n 0.1, partner 0.5, fill 0.01; pins 1.05 - 0.35
test components-2 {hand-summed components of the complement rail} -body {
    set part [dict get [result [egal::pairs::analyse [options]] p] parts p_n]
    lmap key {VSS PC0 rail:q_n partner fill pins static} {
        femto [dict get $part $key]
    }
} -result {2.5000 0.6000 0.1000 0.5000 0.0100 0.7000 0.0000}

test components-3 {a kit pin takes its Liberty less its own wiring} -body {
    femto [dict get [result [egal::pairs::analyse [options]] q] parts q pins]
} -result 2.3500

# ground 2 + 0.3 + 0.07 + 0.7 - 1 - 0.1 and 2.5 + 0.01 + 0.7 - 1.2;
# own 0.6 - 0.4 and 0.6 - 0.45; next 0.4 + 0.02 + 0.3 and 0.1;
# previous 0.2 less Y to A (0.1); between 0.5 - 0.3
test loads-1 {bench loads beyond the driver's own extraction} -body {
    set loads [dict get [result [egal::pairs::analyse [options]] p] loads]
    list [femto [dict get $loads y]] [femto [dict get $loads y_n]] \
        [lmap value [dict get $loads y_pc] {femto $value}] \
        [lmap value [dict get $loads y_n_pc] {femto $value}] [femto [dict get $loads cross]]
} -result {1.9700 2.0100 {0.2000 0.7200 0.0000 0.1000} {0.1500 0.1000 0.0000 0.0000} 0.2000}

# ground adds q 0.3, a 0.2 and x_two's node 0.02 less Y to A (0.1),
# and q_n 0.1; only the power-clocks themselves are left as coupling
test loads-2 {neighbouring nets as ground} -body {
    set loads [dict get [result [egal::pairs::analyse [options neighbours ground]] p] loads]
    list [femto [dict get $loads y]] [femto [dict get $loads y_n]] \
        [lmap value [dict get $loads y_pc] {femto $value}] \
        [lmap value [dict get $loads y_n_pc] {femto $value}] [femto [dict get $loads cross]]
} -result {2.3900 2.1100 {0.2000 0.4000 0.0000 0.0000} {0.1500 0.0000 0.0000 0.0000} 0.2000}

test loads-3 {neighbours of no known kind fail} -body {
    egal::pairs::analyse [options neighbours nokit]
} -returnCodes error -result {neighbours must be pc or ground, got 'nokit'}

# within 0.2 (-0.04) - 0.04 (0.05) - 0.35 (0.62) + 0.2 (0.1) = -0.207,
# carried 0.3 (0.62) + 0.3 (0.1) = 0.216, over Eav 4.0
test predict-1 {predicted %NED from the sensitivities} -body {
    near [dict get [result [egal::pairs::analyse [options]] p] predicted] 10.575
} -result 1

test predict-2 {a pair of a block input has no prediction} -body {
    dict exists [result [egal::pairs::analyse [options]] a] predicted
} -result 0

test seen-1 {a rail of the next phase counts as its power-clock} -body {
    set differences [egal::pairs::differences [result [egal::pairs::analyse [options]] p]]
    lmap key {ground own next opposite previous} {femto [dict get $differences $key]}
} -result {-0.1400 0.0000 0.6200 0.0000 0.2000}

#-----------------------------------------------------------------------
# Coupling by lag: the power-clock nets themselves and the others
#-----------------------------------------------------------------------

# p (PC0): PC0 0.6, PC1 0.4; q and x_two's node (phase 1) 0.3 + 0.02,
# a (phase 3) 0.2. p_n: PC0 0.6; q_n (phase 1) 0.1.
test by_lag-1 {the PC nets themselves by lag, apart from the others} -body {
    set split [dict get [result [egal::pairs::analyse [options]] p] by_lag]
    list [lags [dict get $split p pc]] [lags [dict get $split p_n pc]] \
        [lags [dict get $split p others]] [lags [dict get $split p_n others]]
} -result {{0.6000 0.4000 0.0000 0.0000} {0.6000 0.0000 0.0000 0.0000}\
    {0.0000 0.3200 0.0000 0.2000} {0.0000 0.1000 0.0000 0.0000}}

test by_lag-2 {differences of both parts, which add up to the folded ones} -body {
    set result [result [egal::pairs::analyse [options]] p]
    set pc [egal::pairs::lag_differences $result pc]
    set others [egal::pairs::lag_differences $result others]
    set seen [egal::pairs::differences $result]
    list [lags $pc] [lags $others] \
        [lmap lag {own next opposite previous} {
            near [expr {[dict get $pc $lag] + [dict get $others $lag]}] [dict get $seen $lag] 1e-9
        }]
} -result {{0.0000 0.4000 0.0000 0.0000} {0.0000 0.2200 0.0000 0.2000} {1 1 1 1}}

test by_lag-3 {a part of no known kind fails} -body {
    egal::pairs::lag_differences [result [egal::pairs::analyse [options]] p] inner
} -returnCodes error -result {part must be pc or others, got 'inner'}

# p: PC1 0.4 against none on p_n; q and a couple to no power-clock
test foreign-1 {largest difference of the coupling to foreign PC nets} -body {
    set results [egal::pairs::analyse [options]]
    lmap pair {p q a} {femto [egal::pairs::foreign [result $results $pair]]}
} -result {0.4000 0.0000 0.0000}

proc foreign_line {path} {
    set text [egal::pairs::report [egal::pairs::analyse [options flat $path]]]
    regexp -line {^pairs whose foreign PC net difference is above.*$} $text line
    return $line
}

# p to PC1 0.4 plus 0.099 or 0.101; or p_n to PC1 0.901 against p's 0.4
test foreign-2 {just inside and just past 0.5 fF, either sign, in the count} -body {
    list [foreign_line [with "C20 p PC1 0.099f"]] [foreign_line [with "C20 p PC1 0.101f"]] \
        [foreign_line [with "C20 p_n PC1 0.901f"]]
} -result {{pairs whose foreign PC net difference is above 0.5 fF: 0 of 3}\
    {pairs whose foreign PC net difference is above 0.5 fF: 1 of 3 (p)}\
    {pairs whose foreign PC net difference is above 0.5 fF: 1 of 3 (p)}}

test foreign-3 {the largest foreign difference in the summary and the spread} -body {
    set text [egal::pairs::report [egal::pairs::analyse [options flat [with "C20 p PC1 0.101f"]]]]
    regexp -line {^p +x_one .*$} $text row
    regexp -line {^  all pairs +\|foreign PC\| fF .*$} $text spread
    list [lindex $row 12] [lrange $spread 5 end]
} -result {0.501 {0.000 0.501 0.501}}

#-----------------------------------------------------------------------
# Receiving pins
#-----------------------------------------------------------------------

proc pins {results rail} {
    foreach result $results {
        if {[dict exists $result pins $rail]} {
            set loads [dict get $result pins $rail]
            return [list [femto [dict get $loads device]] [femto [dict get $loads ground]] [lags $loads]]
        }
    }
    error "no rail $rail"
}

# x_two's A: 1.1 in the Liberty, wiring 0.4 (Y 0.1, VSS 0.2, A_N 0.1);
# A_N: 1.05, wiring 0.35 (VSS 0.25, A 0.1); none of it to PC
test pins-1 {device parts and pin wiring on ground} -body {
    set results [egal::pairs::analyse [options]]
    list [pins $results p] [pins $results p_n]
} -result {{0.7000 1.1000 {0.0000 0.0000 0.0000 0.0000}} {0.7000 1.0500 {0.0000 0.0000 0.0000 0.0000}}}

# cells_pc adds A to PC 0.03 and A_N to PC 0.01: the device parts shrink
# by as much, and x_two's PC1 is the next phase after x_one's PC0
test pins-2 {a receiver's pin wiring to its PC counts as the next phase} -body {
    set results [egal::pairs::analyse [options cells [file join $cases cells_pc]]]
    list [pins $results p] [pins $results p_n]
} -result {{0.6700 1.0700 {0.0000 0.0300 0.0000 0.0000}} {0.6900 1.0400 {0.0000 0.0100 0.0000 0.0000}}}

# the capture inverter's A: 2.5 less its wiring 0.15 (VSS 0.1, Y 0.05)
test pins-3 {a kit receiver's wiring is all ground} -body {
    pins [egal::pairs::analyse [options]] q
} -result {2.3500 2.5000 {0.0000 0.0000 0.0000 0.0000}}

#-----------------------------------------------------------------------
# Imbalance shares and the design target
#-----------------------------------------------------------------------

# bench-load differences of p: ground -0.04, own 0.05, next 0.62,
# opposite 0, previous 0.1 (loads-1); over Eav 4.0:
# 100 (0.2 x 0.04 + 0.04 x 0.05 + 0.65 x 0.62 + 0.7 x 0 + 0.5 x 0.1) / 4
test share-1 {predicted imbalance share of a gate} -body {
    near [dict get [result [egal::pairs::analyse [options]] p] share] 11.575
} -result 1

# q: ground 2.25 - (-0.2), own -0.4 - (-0.45), previous 0.2 - 0.1;
# 100 (0.2 x 2.45 + 0.04 x 0.05 + 0.5 x 0.1) / 4
test share-2 {a second gate, its ground difference from the capture pin} -body {
    near [dict get [result [egal::pairs::analyse [options]] q] share] 13.55
} -result 1

# pins of p: ground 1.1 - 1.05, so 100 (0.2 x 0.05) / 4 = 0.25, on the
# limit and so not past it
test share-3 {pin part on its limit} -body {
    set result [result [egal::pairs::analyse [options]] p]
    list [near [dict get $result pin_share] 0.25] [dict get $result target]
} -result {1 share}

# cells_pc: ground 1.07 - 1.04, next 0.03 - 0.01:
# 100 (0.2 x 0.03 + 0.65 x 0.02) / 4 = 0.475
test share-4 {pin part with the pins' wiring to the next PC} -body {
    set result [result [egal::pairs::analyse [options cells [file join $cases cells_pc]]] p]
    list [near [dict get $result pin_share] 0.475] [dict get $result target]
} -result {1 {share pins}}

test share-5 {a cell without sensitivities fails} -body {
    egal::pairs::share [egal::pairs::read_sensitivity [file join $cases sensitivity.txt]] egal_xor2 \
        {ground 0 own 0 next 0 opposite 0 previous 0}
} -returnCodes error -result {no sensitivity of cell egal_xor2}

test share-6 {a difference missing for a load fails} -body {
    egal::pairs::share [egal::pairs::read_sensitivity [file join $cases sensitivity.txt]] egal_buf \
        {ground 0 own 0 next 0 opposite 0}
} -returnCodes error -result {no difference for load previous}

test target-1 {just inside and just past 1 % of Eav and 0.25 % for the pins} -body {
    list [egal::pairs::target 0.999 0.249] [egal::pairs::target 1.001 0.249] \
        [egal::pairs::target 0.999 0.251] [egal::pairs::target 1.0 0.25] [egal::pairs::target 1.001 0.251]
} -result {{} share pins {} {share pins}}

proc judged {load a} {
    set result [result [egal::pairs::analyse [options sensitivity [table $load $a 0]]] p]
    list [format %.5f [dict get $result share]] [format %.5f [dict get $result pin_share]] \
        [dict get $result target]
}

# only a of one load: p's ground difference 0.04 and its pins' 0.05;
# its own difference 0.05 and its pins' none; over Eav 4.0
test target-2 {a gate just inside and just past each part of the target} -body {
    list [judged ground 0.199] [judged ground 0.201] [judged own 0.792] [judged own 0.808]
} -result {{0.19900 0.24875 {}} {0.20100 0.25125 pins} {0.99000 0.00000 {}} {1.01000 0.00000 share}}

#-----------------------------------------------------------------------
# Limits and worst pairs
#-----------------------------------------------------------------------

proc differences {ground next} {
    dict create ground [expr {$ground * 1e-15}] own 0.0 next [expr {$next * 1e-15}] \
        opposite 0.0 previous 0.0
}

test over-1 {grounded difference just inside and just past 0.25 fF} -body {
    list [egal::pairs::over [differences 0.2499 0]] [egal::pairs::over [differences 0.2501 0]] \
        [egal::pairs::over [differences -0.2501 0]]
} -result {{} ground ground}

test over-2 {foreign coupling just inside and just past 0.02 fF} -body {
    list [egal::pairs::over [differences 0 0.0199]] [egal::pairs::over [differences 0 -0.0201]]
} -result {{} next}

test worst-1 {the larger value first, given in either order} -body {
    list [lmap row [egal::pairs::worst {{pair x ned 3.0} {pair y ned 7.5}} ned 1] {dict get $row pair}] \
        [lmap row [egal::pairs::worst {{pair y ned 7.5} {pair x ned 3.0}} ned 1] {dict get $row pair}]
} -result {y y}

test worst-2 {a negative difference ranks by its size} -body {
    lmap row [egal::pairs::worst {{pair x ground 0.2} {pair y ground -0.9} {pair z ground 0.5}} ground 2] {
        dict get $row pair
    }
} -result {y z}

test worst-4 {the worst gate by imbalance share, given in either order} -body {
    list [lmap row [egal::pairs::worst {{pair x share 0.8} {pair y share 1.3}} share 1] {dict get $row pair}] \
        [lmap row [egal::pairs::worst {{pair y share 1.3} {pair x share 0.8}} share 1] {dict get $row pair}]
} -result {y y}

# q 13.55 before p 11.575, though p comes first in the block
test worst-5 {the report's worst gates by imbalance share} -body {
    set text [egal::pairs::report [egal::pairs::analyse [options]]]
    set start [string first "worst ten gates" $text]
    set lines [split [string range $text $start [string first "\n\n" $text $start]] \n]
    lmap line [lrange $lines 1 end-1] {lrange $line 0 2}
} -result {{q x_two 13.550} {p x_one 11.575}}

test worst-3 {a garbled value fails} -body {
    egal::pairs::worst {{pair x ned 3.0} {pair y ned high}} ned 1
} -returnCodes error -result {ned is not a number: 'high'}

# nearest rank: the upper quartile of three values is the largest
test spread-1 {median, upper quartile and largest} -body {
    list [egal::pairs::spread {4 1 3 2}] [egal::pairs::spread {5 1 3}]
} -result {{2.5 3 4} {3 5 5}}

#-----------------------------------------------------------------------
# Power-clock wiring of the routed block
#-----------------------------------------------------------------------

# tests/cases/shapes/small.txt: p crosses PC0's Metal5 stripe on Metal2 and
# passes PC0's Metal3 landing 7.999 um off, p_n passes it 8.001 um off;
# q crosses PC1's Metal4 strap on Metal3 and passes PC1's Metal4 landing
# 7.8 um off, q_n 8.0 um off; a crosses PC0's stripe on Metal4.
test geometry-1 {stripes crossed and landings passed by each rail} -body {
    set results [egal::pairs::analyse [options]]
    set found {}
    foreach pair {p q a} {
        set result [result $results $pair]
        foreach rail [list [dict get $result true] [dict get $result complement]] {
            set geometry [dict get $result geometry $rail]
            set nearest [dict get $geometry nearest]
            if {$nearest ne ""} {
                set nearest [format %.3f $nearest]
            }
            lappend found [list $rail [dict get $geometry crossings] [dict get $geometry landings] $nearest]
        }
    }
    set found
} -result {{p 1 1 7.999} {p_n 0 0 {}} {q 1 1 7.800} {q_n 0 1 8.000} {a 1 0 {}} {a_n 0 0 {}}}

test geometry-2 {the detail shows the counts, the halo and both parts by lag} -body {
    set text [egal::pairs::detail [result [egal::pairs::analyse [options]] p]]
    set found {}
    foreach pattern {{^  stripes crossed .*$} {^  landings passed .*$} {^  nearest landing .*$}
        {^  the power-clock nets themselves, by lag$} {^  rails and other cells' inner nodes.*$}
        {^  predicted imbalance .*$}} {
        if {![regexp -line $pattern $text line]} {
            error "no line $pattern"
        }
        lappend found [regsub -all { +} [string trim $line] " "]
    }
    set found
} -result {{stripes crossed 1 0 1} {landings passed 1 0 1}\
    {nearest landing 7.999 - um, within Magic's halo of 8 um}\
    {the power-clock nets themselves, by lag}\
    {rails and other cells' inner nodes, by the lag of their phase}\
    {predicted imbalance 11.575 % of Eav, of which the pins 0.250 % (target 1.0 %, pins 0.25 %) PAST TARGET: share}}

test geometry-8 {nearest gaps printed with their zeros} -body {
    set text [egal::pairs::detail [result [egal::pairs::analyse [options]] q]]
    regexp -line {^  nearest landing .*$} $text line
    regsub -all { +} [string trim $line] " "
} -result {nearest landing 7.800 8.000 um, within Magic's halo of 8 um}

test geometry-3 {a rail missing from the routed shapes fails} -body {
    set handle [open [file join $shape_cases small.txt]]
    set text [read $handle]
    close $handle
    regsub -line {^q_n .*$} $text {} text
    egal::pairs::analyse [options shapes [makeFile $text no_q_n.txt]]
} -returnCodes error -result {net q_n has no routed shapes}

test geometry-4 {a missing shapes file fails} -body {
    egal::pairs::analyse [options shapes [file join $shape_cases no_such.txt]]
} -returnCodes error -match glob -result {*no_such.txt: no such shapes file}

test geometry-5 {routed shapes without Magic's rules fail} -body {
    egal::pairs::analyse [options magic_tech ""]
} -returnCodes error -result {routed shapes need Magic's extraction rules}

test geometry-6 {Magic's rules without a sidehalo fail} -body {
    egal::pairs::analyse [options magic_tech [file join $shape_cases no_sidehalo.tech]]
} -returnCodes error -match glob -result {*no_sidehalo.tech: no sidehalo line}

test geometry-9 {a garbled shapes file fails} -body {
    egal::pairs::analyse [options shapes [makeFile "p Metal3 1.0 2.0 oops 3.0\n" garbled.txt]]
} -returnCodes error -match glob -result {*garbled.txt line 1: 'oops' is not a number}

test geometry-7 {no routed shapes, no counts} -body {
    dict exists [result [egal::pairs::analyse [options shapes ""]] p] geometry
} -result 0

#-----------------------------------------------------------------------
# Inputs that must fail
#-----------------------------------------------------------------------

test input-1 {a rail missing from the extracted block fails} -body {
    egal::pairs::analyse [options flat [without {^C(1|3|6|7|11)\s}]]
} -returnCodes error -result {net p_n is not in the extracted block}

test input-2 {a garbled capacitor fails} -body {
    set path [without {^\.ends}]
    set handle [open $path a]
    puts $handle "C99 p VSS 2.5q\n.ends"
    close $handle
    egal::pairs::analyse [options flat $path]
} -returnCodes error -match glob -result {*capacitor C99*not a number*}

test input-3 {a net of no known class fails} -body {
    set path [without {^\.ends}]
    set handle [open $path a]
    puts $handle "X9 mystery p VSS VSS sg13_lv_nmos w=0.3u l=0.13u\nC98 p mystery 1f\n.ends"
    close $handle
    egal::pairs::analyse [options flat $path]
} -returnCodes error -result {net mystery is neither a supply, a power-clock, a rail nor a net of the block}

test input-4 {a missing netlist fails} -body {
    egal::pairs::analyse [options flat [file join $cases no_such.spice]]
} -returnCodes error -match glob -result {*no such netlist}

test input-5 {a pin missing from the Liberty fails} -body {
    egal::pairs::analyse [options kit_lib [file join $cases egal.lib]]
} -returnCodes error -match glob -result {*no cell sg13g2_inv_1}

test input-6 {a sensitivity table without a load row fails} -body {
    set path [makeFile "egal_buf baseline 0 0 1.0 4.0 -\negal_buf ground 0.2 0 4.0 4.1 0.2" short.txt]
    egal::pairs::read_sensitivity $path
} -returnCodes error -match glob -result {*has no row for load own}

test input-7 {a garbled sensitivity row fails} -body {
    set path [makeFile "egal_buf ground 0.2x 0 4.0 4.1 0.2" garbled.txt]
    egal::pairs::read_sensitivity $path
} -returnCodes error -match glob -result {*'0.2x' is not a number}

#-----------------------------------------------------------------------
# Command line
#-----------------------------------------------------------------------

test cli-1 {report and loads written, one loads line a gate} -body {
    set folder [makeDirectory pairs_cli]
    exec tclsh [file join $root char pairs.tcl] {*}[concat {*}[lmap {key value} [options] {list -$key $value}]] \
        -report [file join $folder pairs.txt] -loads [file join $folder loads.txt]
    set handle [open [file join $folder loads.txt]]
    set lines [lsearch -all -inline -not [split [string trim [read $handle]] \n] #*]
    close $handle
    lmap line $lines {lrange $line 0 4}
} -result {{x_one egal_buf 0 p p_n} {x_two egal_buf 1 q q_n}}

# both gates miss the target, which the report flags without failing
test cli-3 {gates past the target are flagged, and the command succeeds} -body {
    set folder [makeDirectory pairs_target]
    exec tclsh [file join $root char pairs.tcl] {*}[concat {*}[lmap {key value} [options] {list -$key $value}]] \
        -report [file join $folder pairs.txt] -loads [file join $folder loads.txt]
    set handle [open [file join $folder pairs.txt]]
    set text [read $handle]
    close $handle
    regexp -line {^gates past the target.*$} $text line
    set line
} -result {gates past the target (imbalance at most 1.0 % of Eav, pins at most 0.25 %): 2 of 2 (p, q)}

test cli-2 {an unknown option fails and writes nothing} -body {
    set folder [makeDirectory pairs_bad]
    list [catch {exec tclsh [file join $root char pairs.tcl] -nokit x -report [file join $folder pairs.txt]} message] \
        [file exists [file join $folder pairs.txt]] [string match "*unknown option -nokit*" $message]
} -result {1 0 1}

cleanupTests
