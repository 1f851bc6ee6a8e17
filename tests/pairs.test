#=======================================================================
# pairs.test    rail capacitance of the block's dual-rail pairs
#=======================================================================

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases pairs]
source [file join $root char pairs.tcl]

proc near {value expected {tolerance 1e-6}} {
    expr {abs($value - $expected) <= $tolerance * max(1.0, abs($expected))}
}

proc femto {farads} {
    format %.4f [expr {$farads * 1e15}]
}

proc options {args} {
    global cases
    dict merge [dict create flat [file join $cases small.spice] verilog [file join $cases small.v] \
        cells [file join $cases cells] egal_lib [file join $cases egal.lib] \
        kit_lib [file join $cases kit.lib] sensitivity [file join $cases sensitivity.txt]] $args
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

test worst-3 {a garbled value fails} -body {
    egal::pairs::worst {{pair x ned 3.0} {pair y ned high}} ned 1
} -returnCodes error -result {ned is not a number: 'high'}

# nearest rank: the upper quartile of three values is the largest
test spread-1 {median, upper quartile and largest} -body {
    list [egal::pairs::spread {4 1 3 2}] [egal::pairs::spread {5 1 3}]
} -result {{2.5 3 4} {3 5 5}}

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

test cli-2 {an unknown option fails and writes nothing} -body {
    set folder [makeDirectory pairs_bad]
    list [catch {exec tclsh [file join $root char pairs.tcl] -nokit x -report [file join $folder pairs.txt]} message] \
        [file exists [file join $folder pairs.txt]] [string match "*unknown option -nokit*" $message]
} -result {1 0 1}

cleanupTests
