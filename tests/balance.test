#=======================================================================
# balance.test    switch-level balance rules and added device search
#=======================================================================

package require tcltest
namespace import tcltest::*

set root   [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root char balance.tcl]
set cases  [file join $root tests cases balance]
source $script

#-----------------------------------------------------------------------
# Helpers
#-----------------------------------------------------------------------

proc fixture {name} {
    global cases
    file join $cases $name.spice
}

proc cell_path {cell} {
    global root
    file join $root cells $cell.spice
}

# analysis of one schematic file
proc analysed {path {cell ""}} {
    egal::balance::analyse [egal::balance::read_schematic $path $cell]
}

# {pass messages} of one rule
proc rule {result number} {
    dict get $result rules $number
}

# one field of every state's row in a copy
proc column {result copy key} {
    lmap row [dict get $result rows $copy] {dict get $row $key}
}

# picks of a search, or "none"
proc picks {args} {
    set result [egal::balance::search {*}$args]
    expr {[dict get $result found] ? [dict get $result picks] : "none"}
}

# search settings for one test, restored after it
proc with_limits {depth visits script} {
    set saved [list $egal::balance::depth $egal::balance::visits]
    set egal::balance::depth $depth
    set egal::balance::visits $visits
    try {
        uplevel 1 $script
    } finally {
        lassign $saved egal::balance::depth egal::balance::visits
    }
}

# schematic dict built from device lines, without a file
proc schematic {cell ports lines} {
    dict create path inline cell $cell ports $ports \
        devices [lmap line $lines {egal::balance::device $line}]
}

# buffer lines: the latch and both copies
set latch {
    {XP1 Y   Y_N PC  VDD sg13_lv_pmos w=0.30u l=0.13u}
    {XP2 Y_N Y   PC  VDD sg13_lv_pmos w=0.30u l=0.13u}
    {XN1 Y   Y_N VSS VSS sg13_lv_nmos w=0.30u l=0.13u}
    {XN2 Y_N Y   VSS VSS sg13_lv_nmos w=0.30u l=0.13u}
}
set buf_pc {
    {XM1 Y   A   PC  VSS sg13_lv_nmos w=0.30u l=0.13u}
    {XM2 Y_N A_N PC  VSS sg13_lv_nmos w=0.30u l=0.13u}
}
set buf_gnd {
    {XM3 Y_N A   VSS VSS sg13_lv_nmos w=0.30u l=0.13u}
    {XM4 Y   A_N VSS VSS sg13_lv_nmos w=0.30u l=0.13u}
}
set buf_ports {Y Y_N A A_N PC VDD VSS}

proc buffer {args} {
    global latch buf_pc buf_gnd buf_ports
    schematic egal_buf $buf_ports [list {*}$latch {*}$buf_pc {*}$buf_gnd {*}$args]
}

# run the script; returns exit status, standard output and standard error
proc run {args} {
    global script
    set output [makeFile {} balance.out]
    set errors [makeFile {} balance.err]
    set status 0
    if {[catch {exec [info nameofexecutable] $script {*}$args > $output 2> $errors} \
            message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -code error $message
        }
        set status [lindex $code 2]
    }
    list $status [string trim [viewFile balance.out]] [string trim [viewFile balance.err]]
}

#-----------------------------------------------------------------------
# Values
#-----------------------------------------------------------------------

test spread-1 {least and greatest with the greater value first} -body {
    list [egal::balance::spread {2 1}] [egal::balance::spread {5 3 4}]
} -result {{1 2} {3 5}}

test spread-2 {least and greatest with the smaller value first} -body {
    list [egal::balance::spread {1 2}] [egal::balance::spread {3 5 4}]
} -result {{1 2} {3 5}}

test spread-3 {an empty list fails} -body {
    egal::balance::spread {}
} -returnCodes error -result {no values to compare}

test grouped-1 {values listed least first whichever state comes first} -body {
    list [egal::balance::grouped {1 2 1 2} {00 01 10 11}] \
         [egal::balance::grouped {2 1 2 1} {00 01 10 11}]
} -result {{1 (00 10) against 2 (01 11)} {1 (01 11) against 2 (00 10)}}

#-----------------------------------------------------------------------
# Search
#-----------------------------------------------------------------------

test compare-1 {integer lists compared element by element, either order} -body {
    list [egal::balance::compare {0 2 5} {0 3 1}] [egal::balance::compare {0 3 1} {0 2 5}] \
         [egal::balance::compare {1 2} {1 2}] [egal::balance::compare {1} {1 0}] \
         [egal::balance::compare {1 0} {1}]
} -result {-1 1 0 -1 1}

test shortfall-1 {the widest effect over a part bounds the steps} -body {
    list [egal::balance::shortfall {0 3 0 0} {2 2} {2 1}] \
         [egal::balance::shortfall {0 4 0 1} {2 2} {2 1}] \
         [egal::balance::shortfall {0 0 0 1} {2 2} {2 0}] \
         [egal::balance::shortfall {0 0 0 0} {2 2} {0 0}]
} -result {2 2 -1 0}

test search-1 {a balanced vector needs no device} -body {
    picks {2 2 2 2 1 1 1 1} {4 4} {{1 0 1 0 1 0 1 0}}
} -result {}

test search-2 {the one effect that balances is picked} -body {
    picks {1 2 1 2} {4} {{0 1 0 1} {1 1 1 0} {1 0 1 0}}
} -result 2

test search-3 {of two single fixes the first in order is picked, either order} -body {
    list [picks {0 1 0 0} {2 2} {{1 0 1 1} {1 0 0 0}}] \
         [picks {0 1 0 0} {2 2} {{1 0 0 0} {1 0 1 1}}]
} -result {0 0}

test search-4 {two different devices when no single one does} -body {
    picks {0 1 2} {3} {{1 0 0} {0 1 0} {1 1 0}}
} -result {0 2}

test search-5 {one node pair may take two devices} -body {
    picks {0 2} {2} {{1 0}}
} -result {0 0}

test search-6 {no set within the depth is no find, and one more device finds it} -body {
    list [picks {0 3} {2} {{1 0}} 2] [picks {0 3} {2} {{1 0}} 3]
} -result {none {0 0 0}}

test search-7 {the search stops at its limit of count vectors} -body {
    egal::balance::search {0 5 9} {3} {{1 0 0} {0 1 0} {0 0 1}} 12 3
} -returnCodes error -result {search stopped after 3 count vectors}

test search-8 {an effect of the wrong length fails} -body {
    egal::balance::search {0 1} {2} {{1 0 0}}
} -returnCodes error -result {effect '1 0 0' has 3 values, expected 2}

test search-9 {a count vector of the wrong length fails} -body {
    egal::balance::search {0 1 2} {2} {{1 0}}
} -returnCodes error -result {count vector has 3 values, expected 2}

test search-10 {a weight-two effect closes a gap of two in one step} -body {
    picks {0 2 0 1} {2 2} {{1 0 1 0} {2 0 1 0}}
} -result 1

test best-1 {fewest leaves, then rank, then leaf inputs, whichever comes first} -body {
    set a [dict create key {1 0 2} name a]
    set b [dict create key {1 0 1} name b]
    set c [dict create key {1 1 0} name c]
    set d [dict create key {0 5}   name d]
    list [dict get [egal::balance::best [list $a $b $c]] name] \
         [dict get [egal::balance::best [list $c $b $a]] name] \
         [dict get [egal::balance::best [list $a $d]] name] \
         [dict get [egal::balance::best [list $d $a]] name]
} -result {b b d d}

#-----------------------------------------------------------------------
# egal_and2 before its always-off devices
#-----------------------------------------------------------------------

test and2-1 {pre-change and2: both counts 1 with B = 0 against 2 with B = 1} -body {
    set result [analysed [fixture and2_before]]
    list [column $result D_PC bridging] [column $result D_GND endpoints] \
         [dict get $result bridging D_PC] [dict get $result endpoints D_GND] \
         [egal::balance::balanced $result] [rule $result 4]
} -result {{1 2 1 2} {1 2 1 2} {1 2} {1 2} 0 {0 {{D_PC bridging count (4a) 1 (00 10) against 2 (01 11)} {D_PC terminal count (4b) 1 (00 10) against 2 (01 11)} {D_GND bridging count (4a) 1 (00 10) against 2 (01 11)} {D_GND terminal count (4b) 1 (00 10) against 2 (01 11)}}}}

test and2-2 {pre-change and2: rules 1 to 3 hold, two devices in series} -body {
    set result [analysed [fixture and2_before]]
    list [rule $result 1] [rule $result 2] [rule $result 3] \
         [dict get $result series D_PC] [dict get $result series D_GND]
} -result {{1 {}} {1 {}} {1 {}} {2 2} {2 2}}

test and2-3 {pre-change and2: the bridging devices of each state in D_PC} -body {
    column [analysed [fixture and2_before]] D_PC bridges
} -result {XM3 {XM1 XM4} XM3 {XM2 XM4}}

test and2-4 {pre-change and2: one device per copy, n1 to Y and m1 to Y_N} -body {
    set proposal [dict get [analysed [fixture and2_before]] proposal]
    list [dict get $proposal order] [dict get $proposal leaves] [dict get $proposal dummies] \
         [dict get $proposal added]
} -result {{A B} {} {{{n1 Y} {m1 Y_N}}} 1}

test and2-5 {pre-change and2: the conducting paths of state 01} -body {
    lindex [dict get [analysed [fixture and2_before]] rows D_PC] 1
} -match glob -result {value 0 target Y_N paths {{Y_N XM2 XM5}} series 2 floating {} *}

test or2-1 {pre-change or2: counts with the greater first} -body {
    set result [analysed [fixture or2_before]]
    list [column $result D_PC bridging] [dict get $result bridging D_PC] [rule $result 4] \
         [dict get [dict get $result proposal] dummies]
} -result {{2 1 2 1} {1 2} {0 {{D_PC bridging count (4a) 1 (01 11) against 2 (00 10)} {D_PC terminal count (4b) 1 (01 11) against 2 (00 10)} {D_GND bridging count (4a) 1 (01 11) against 2 (00 10)} {D_GND terminal count (4b) 1 (01 11) against 2 (00 10)}}} {{{n1 Y_N} {m1 Y}}}}

#-----------------------------------------------------------------------
# The cells
#-----------------------------------------------------------------------

foreach {number cell bridging endpoints} {
    1 egal_and2  {2 2 2 2}         {2 2 2 2}
    2 egal_or2   {2 2 2 2}         {2 2 2 2}
    3 egal_xor2  {3 3 3 3}         {3 3 3 3}
    4 egal_buf   {1 1}             {2 2}
    6 egal_nand3 {4 4 4 4 4 4 4 4} {3 3 3 3 3 3 3 3}
} {
    test cells-$number "$cell is balanced" -body {
        set result [analysed [cell_path $cell] $cell]
        list [egal::balance::balanced $result] \
             [column $result D_PC bridging] [column $result D_GND bridging] \
             [column $result D_PC endpoints] [column $result D_GND endpoints] \
             [dict get $result proposal] [dict get $result note]
    } -result [list 1 $bridging $bridging $endpoints $endpoints {} {}]
}

test cells-5 {the always-off XM13 of egal_and2 counts where n1 and Y differ} -body {
    column [analysed [cell_path egal_and2] egal_and2] D_PC bridges
} -result {{XM3 XM13} {XM1 XM4} {XM3 XM13} {XM2 XM4}}

# State 011 of egal_nand3 in D_PC, from the schematic: A_N, B and C conduct,
# so PC, n2, n4, Y and the leaf n5 sit at PC's level and n1, n3 and Y_N at
# VSS's. The off devices that bridge the two are XM1 (PC to n1), XM4 (n1 to
# n4), XM8 (n3 to Y) and XM12 (n5 to Y_N): 4a = 4, and their terminal
# endpoints PC, Y and Y_N give 4b = 3. XM6, XM10, XM13 and XM14 are off
# within one level.
test cells-7 {egal_nand3 state 011 in D_PC, counted by hand} -body {
    set row [lindex [dict get [analysed [cell_path egal_nand3] egal_nand3] rows D_PC] 3]
    list [dict get $row bridges] [dict get $row bridging] [dict get $row endpoints]
} -result {{XM1 XM4 XM8 XM12} 4 3}

#-----------------------------------------------------------------------
# egal_nand3 before its leaf and always-off devices
#-----------------------------------------------------------------------

test nand3-1 {bare nand3: both counts unequal in both copies} -body {
    set result [analysed [fixture nand3_bare]]
    list [rule $result 1] [rule $result 2] [rule $result 3] [lindex [rule $result 4] 0] \
         [column $result D_PC bridging] [column $result D_PC endpoints] \
         [column $result D_GND bridging] [column $result D_GND endpoints]
} -result {{1 {}} {1 {}} {1 {}} 0 {1 2 1 3 1 2 1 3} {1 1 1 2 1 1 1 2} {1 2 1 3 1 2 1 3} {1 1 1 2 1 1 1 2}}

test nand3-2 {bare nand3: a leaf on C and two always-off devices, order A B C} -body {
    set proposal [dict get [analysed [fixture nand3_bare]] proposal]
    list [dict get $proposal order] [dict get $proposal leaves] [dict get $proposal dummies] \
         [dict get $proposal added]
} -result {{A B C} {{C n5 m5}} {{{n1 Y_N} {m1 Y}} {{n2 n5} {m2 m5}}} 4}

test nand3-3 {bare nand3: the proposal applied is balanced at 4a = 4 and 4b = 3} -body {
    set proposal [dict get [analysed [fixture nand3_bare]] proposal]
    set result [egal::balance::analyse [dict get $proposal schematic] 0]
    list [egal::balance::balanced $result] [dict get $result bridging D_PC] \
         [dict get $result endpoints D_PC] [dict get $result bridging D_GND] \
         [dict get $result endpoints D_GND]
} -result {1 {4 4} {3 3} {4 4} {3 3}}

# Both {n1 Y_N, n2 n5} and {n1 Y_N, n4 n5} balance after the leaf; the
# pairs are ranked by node name, so the device order of the file does not
# choose between them.
test nand3-4 {bare nand3: the tied sets give the same pick with the devices reversed} -body {
    set schematic [egal::balance::read_schematic [fixture nand3_bare]]
    dict set schematic devices [lreverse [dict get $schematic devices]]
    dict get [egal::balance::analyse $schematic] proposal dummies
} -result {{{n1 Y_N} {m1 Y}} {{n2 n5} {m2 m5}}}

test nand3-5 {bare nand3: just past the device bound the search fails} -body {
    set schematic [egal::balance::read_schematic [fixture nand3_bare]]
    list [with_limits 4 200000 {dict get [egal::balance::propose $schematic] added}] \
         [with_limits 3 200000 {catch {egal::balance::propose $schematic} message; set message}]
} -result {4 {no set of at most 3 added devices per copy makes both counts equal}}

test nand3-6 {bare nand3: just past the bound of count vectors the search fails} -body {
    set schematic [egal::balance::read_schematic [fixture nand3_bare]]
    set used [dict get [egal::balance::propose $schematic] vectors]
    set less [expr {$used - 1}]
    list [with_limits 12 $used {dict get [egal::balance::propose $schematic] added}] \
         [with_limits 12 $less {catch {egal::balance::propose $schematic} message; \
             expr {$message eq "search stopped after $less count vectors"}}]
} -result {4 1}

test nand3-7 {nand3 with count-only devices: 4a equal at 3, 4b short where C = 1} -body {
    set result [analysed [fixture nand3_counts]]
    list [egal::balance::balanced $result] [dict get $result bridging D_PC] \
         [dict get $result bridging D_GND] [column $result D_PC endpoints] [rule $result 4]
} -result {0 {3 3} {3 3} {3 2 3 2 3 2 3 2} {0 {{D_PC terminal count (4b) 2 (001 011 101 111) against 3 (000 010 100 110)} {D_GND terminal count (4b) 2 (001 011 101 111) against 3 (000 010 100 110)}}}}

# States 000 and 001 in D_PC, from the schematic. In 000 everything but
# Y_N sits at PC's level, and XM7, XM11 and XM12 bridge to Y_N with one
# terminal endpoint each. In 001 n3 joins Y_N, so XM12 no longer bridges
# and XM3 bridges n1 to n3 with no terminal endpoint: 4a stays 3 while
# 4b falls from 3 to 2.
test nand3-8 {nand3 with count-only devices: the C = 1 states bridge n1 to n3} -body {
    set rows [dict get [analysed [fixture nand3_counts]] rows D_PC]
    lmap row [lrange $rows 0 1] {
        list [dict get $row bridges] [dict get $row bridging] [dict get $row endpoints]
    }
} -result {{{XM7 XM11 XM12} 3 3} {{XM3 XM8 XM11} 3 2}}

test nand3-9 {a leaf node also joined to c adds paths and breaks rule 1} -body {
    set result [analysed [fixture leaf_from_pc]]
    list [egal::balance::balanced $result] [rule $result 1] [dict get $result note]
} -result {0 {0 {{state 100: D_PC conducts to both Y and Y_N} {state 101: D_PC has 2 paths to Y} {state 110: D_PC conducts to both Y and Y_N} {state 111: D_PC conducts to both Y and Y_N} {state 100: D_GND conducts to both Y and Y_N} {state 101: D_GND has 2 paths to Y_N} {state 110: D_GND conducts to both Y and Y_N} {state 111: D_GND conducts to both Y and Y_N}}} {no search: some internal node has no single level}}

test nand3-10 {a proposal whose leaf is joined to c fails its check} -body {
    set proposal [egal::balance::propose [egal::balance::read_schematic [fixture nand3_bare]]]
    set schematic [dict get $proposal schematic]
    dict lappend schematic devices \
        [egal::balance::device {XM29 n5 A PC  VSS sg13_lv_nmos w=0.50u l=0.13u}] \
        [egal::balance::device {XM30 m5 A VSS VSS sg13_lv_nmos w=0.50u l=0.13u}]
    dict set proposal schematic $schematic
    egal::balance::recheck $proposal
} -returnCodes error -match glob -result {proposal fails rule 1: state 100: D_PC conducts to both Y and Y_N; *}

#-----------------------------------------------------------------------
# Input orders and leaves
#-----------------------------------------------------------------------

test symmetries-1 {exchanges of inputs that keep the function, identity first} -body {
    list [llength [egal::balance::symmetries egal_nand3]] \
         [lindex [egal::balance::symmetries egal_nand3] 0] \
         [egal::balance::symmetries egal_and2] [egal::balance::symmetries egal_buf]
} -result {6 {A A B B C C} {{A A B B} {A B B A}} {{A A}}}

test symmetries-2 {a function symmetric in two of three inputs} -setup {
    dict set egal::cells::functions egal_test_aoi21 {{A1 A2 B1} {!(($A1 && $A2) || $B1)}}
} -body {
    egal::balance::symmetries egal_test_aoi21
} -cleanup {
    dict unset egal::cells::functions egal_test_aoi21
} -result {{A1 A1 A2 A2 B1 B1} {A1 A2 A2 A1 B1 B1}}

test layers-1 {levels of the inputs, and only C next to the outputs} -body {
    set classified [egal::balance::classify [egal::balance::read_schematic [cell_path egal_nand3]]]
    list [egal::balance::layers $classified] [egal::balance::order $classified]
} -result {{levels {A 1 B 2 C 3} outer C} {A B C}}

test layers-2 {gates moved from A to C and back give order C B A, leaf on A} -body {
    set schematic [egal::balance::relabel [egal::balance::read_schematic [fixture nand3_bare]] \
        {A C B B C A}]
    set result [egal::balance::analyse $schematic]
    set proposal [dict get $result proposal]
    list [dict get $result order] [dict get $proposal order] [dict get $proposal mapping] \
         [dict get $proposal leaves] [dict get $proposal added]
} -result {{C B A} {C B A} {A A B B C C} {{A n5 m5}} 4}

test leaf-1 {a lone leaf joins the copy whose o its true rail reaches} -body {
    set schematic [egal::balance::read_schematic [fixture nand3_bare]]
    set classified [egal::balance::classify $schematic]
    lassign [egal::balance::add_leaves $schematic $classified C] extended leaves
    set classified [egal::balance::classify $extended]
    list $leaves [dict get $classified copies D_PC nodes] [dict get $classified copies D_GND nodes] \
         [lmap d [lrange [dict get $classified copies D_PC devices] end-1 end] {
             list [dict get $d drain] [dict get $d gate] [dict get $d source]}] \
         [lmap d [lrange [dict get $classified copies D_GND devices] end-1 end] {
             list [dict get $d drain] [dict get $d gate] [dict get $d source]}]
} -result {{{C n5 m5}} {n1 n2 n3 n4 n5} {m1 m2 m3 m4 m5} {{Y C n5} {Y_N C_N n5}} {{Y_N C m5} {Y C_N m5}}}



#-----------------------------------------------------------------------
# Broken rules
#-----------------------------------------------------------------------

test broken-1 {a floating internal node breaks rule 2} -body {
    set result [analysed [fixture floating]]
    list [egal::balance::balanced $result] [rule $result 1] [rule $result 2] [rule $result 4] \
         [column $result D_PC floating]
} -result {0 {1 {}} {0 {{state 0: D_PC node n1 floats} {state 1: D_PC node n2 floats} {state 0: D_GND node m1 floats} {state 1: D_GND node m2 floats}}} {1 {}} {n1 n2}}

test broken-2 {a shorter path when A = 0 breaks rule 1, least first} -body {
    set result [analysed [fixture series_short]]
    list [column $result D_PC series] [dict get $result series D_PC] [rule $result 1]
} -result {{1 1 2 2} {1 2} {0 {{D_PC series count 1 (00 01) against 2 (10 11)} {D_GND series count 1 (00 01) against 2 (10 11)}}}}

test broken-3 {a longer path when A = 0 breaks rule 1, greatest first} -body {
    set result [analysed [fixture series_long]]
    list [column $result D_PC series] [dict get $result series D_PC] [rule $result 1] \
         [rule $result 2]
} -result {{3 3 2 2} {2 3} {0 {{D_PC series count 2 (10 11) against 3 (00 01)} {D_GND series count 2 (10 11) against 3 (00 01)}}} {1 {}}}

test broken-4 {a state that conducts to both outputs breaks rule 1} -body {
    set result [analysed [fixture both_outputs]]
    list [egal::balance::balanced $result] [rule $result 1] [column $result D_PC series] \
         [lindex [column $result D_PC paths] 1]
} -result {0 {0 {{state 1: D_PC conducts to both Y and Y_N} {state 1: D_GND conducts to both Y and Y_N}}} {1 {}} {{Y XM1} {Y_N XM5}}}

test broken-5 {paths to the wrong output break rule 1} -body {
    rule [analysed [fixture wrong_output]] 1
} -result {0 {{state 0: D_PC conducts to Y, expected Y_N} {state 1: D_PC conducts to Y_N, expected Y} {state 0: D_GND conducts to Y_N, expected Y} {state 1: D_GND conducts to Y, expected Y_N}}}

test broken-6 {two parallel paths break rule 1} -body {
    set result [egal::balance::analyse [buffer \
        {XM5 Y   A PC  VSS sg13_lv_nmos w=0.30u l=0.13u} \
        {XM6 Y_N A VSS VSS sg13_lv_nmos w=0.30u l=0.13u}]]
    rule $result 1
} -result {0 {{state 1: D_PC has 2 paths to Y} {state 1: D_GND has 2 paths to Y_N}}}

test broken-7 {a device in D_GND only breaks rule 3 and stops the search} -body {
    set result [analysed [fixture copies_differ]]
    list [rule $result 3] [column $result D_PC bridging] [column $result D_GND bridging] \
         [dict get $result proposal] [dict get $result note]
} -result {{0 {{D_GND XM14 (gate VSS) without a match in D_PC}}} {1 2 1 2} {2 2 2 2} {} {no search: the copies differ}}

test broken-8 {a wider device in one copy breaks rule 3} -body {
    set result [egal::balance::analyse [schematic egal_buf $buf_ports [list {*}$latch {*}$buf_pc \
        {XM3 Y_N A   VSS VSS sg13_lv_nmos w=0.40u l=0.13u} \
        {XM4 Y   A_N VSS VSS sg13_lv_nmos w=0.30u l=0.13u}]]]
    lindex [rule $result 3] 1
} -result {{D_PC XM1 (gate A) without a match in D_GND} {D_GND XM3 (gate A) without a match in D_PC}}

test broken-9 {internal nodes without n to m names break rule 3} -body {
    set result [egal::balance::analyse [schematic egal_buf $buf_ports [list {*}$latch \
        {XM1 x1  A   PC  VSS sg13_lv_nmos w=0.30u l=0.13u} \
        {XM2 Y   A   x1  VSS sg13_lv_nmos w=0.30u l=0.13u} \
        {XM3 Y_N A_N PC  VSS sg13_lv_nmos w=0.30u l=0.13u} \
        {XM4 m1  A   VSS VSS sg13_lv_nmos w=0.30u l=0.13u} \
        {XM5 Y_N A   m1  VSS sg13_lv_nmos w=0.30u l=0.13u} \
        {XM6 Y   A_N VSS VSS sg13_lv_nmos w=0.30u l=0.13u}]]]
    rule $result 3
} -result {0 {{D_PC node x1 has no counterpart in D_GND} {D_GND node m1 has no counterpart in D_PC}}}

test broken-10 {no search while a node has no single level} -body {
    set result [egal::balance::analyse [buffer \
        {XM5 n1  A   PC  VSS sg13_lv_nmos w=0.30u l=0.13u} \
        {XM6 Y_N VSS n1  VSS sg13_lv_nmos w=0.30u l=0.13u} \
        {XM7 m1  A   VSS VSS sg13_lv_nmos w=0.30u l=0.13u} \
        {XM8 Y   VSS m1  VSS sg13_lv_nmos w=0.30u l=0.13u}]]
    list [lindex [rule $result 2] 0] [lindex [rule $result 4] 0] [dict get $result note]
} -result {0 0 {no search: some internal node has no single level}}

#-----------------------------------------------------------------------
# Inputs that cannot be understood
#-----------------------------------------------------------------------

test read-1 {a missing file fails} -body {
    analysed [fixture nosuch]
} -returnCodes error -match glob -result {netlist '*nosuch.spice' cannot be read}

test read-2 {a garbled device line fails} -body {
    analysed [fixture garbled]
} -returnCodes error -match glob -result {*garbled.spice: device XM3: parameter 'l=' is not name=value}

test read-3 {a cell without a known function fails} -body {
    analysed [fixture nokit]
} -returnCodes error -result {no function is known for cell 'egal_nokit_and2'}

test read-4 {a missing subcircuit fails} -body {
    analysed [fixture and2_before] egal_or2
} -returnCodes error -match glob -result {*and2_before.spice: no subcircuit 'egal_or2'}

test read-5 {a file of two subcircuits, no cell named, fails} -body {
    set path [makeFile ".subckt one Y\nXM1 Y A PC VSS sg13_lv_nmos w=1u l=1u\n.ends\n.subckt two Y\n.ends\n" two.spice]
    egal::balance::read_schematic $path
} -returnCodes error -match glob -result {*two.spice: 2 subcircuits, expected one}

test read-6 {a line that is no device fails} -body {
    set path [makeFile ".subckt egal_buf Y Y_N A A_N PC VDD VSS\nR1 Y VSS 1k\n.ends\n" resistor.spice]
    egal::balance::read_schematic $path
} -returnCodes error -match glob -result {*resistor.spice: line not understood in 'egal_buf': 'R1 Y VSS 1k'}

test read-7 {a subcircuit without devices fails} -body {
    set path [makeFile ".subckt egal_buf Y Y_N A A_N PC VDD VSS\n* nothing\n.ends\n" empty.spice]
    egal::balance::read_schematic $path
} -returnCodes error -match glob -result {*empty.spice: subcircuit 'egal_buf' has no device}

test read-8 {a device given twice fails} -body {
    set path [makeFile ".subckt egal_buf Y Y_N A A_N PC VDD VSS\nXM1 Y A PC VSS sg13_lv_nmos w=1u l=1u\nXM1 Y A PC VSS sg13_lv_nmos w=1u l=1u\n.ends\n" twice.spice]
    egal::balance::read_schematic $path
} -returnCodes error -match glob -result {*twice.spice: device XM1 is given twice}

test device-1 {a device line one terminal short fails} -body {
    egal::balance::device {XM3 Y_N A VSS sg13_lv_nmos w=0.30u l=0.13u}
} -returnCodes error -result {device XM3: expected drain gate source body model, got 'Y_N A VSS sg13_lv_nmos'}

test device-2 {a model from no kit here fails} -body {
    egal::balance::device {XM3 Y_N A VSS VSS nokit_nmos w=0.30u l=0.13u}
} -returnCodes error -result {device XM3: model 'nokit_nmos' is not a MOS device of the kit}

test device-3 {an unknown parameter fails} -body {
    egal::balance::device {XM3 Y_N A VSS VSS sg13_lv_nmos w=0.30u l=0.13u m=2}
} -returnCodes error -result {device XM3: parameter 'm' is not understood}

test device-4 {a width given twice, a zero width and a missing length fail} -body {
    list [catch {egal::balance::device {XM3 Y_N A VSS VSS sg13_lv_nmos w=0.30u w=0.4u l=0.13u}} a] $a \
         [catch {egal::balance::device {XM3 Y_N A VSS VSS sg13_lv_nmos w=0 l=0.13u}} b] $b \
         [catch {egal::balance::device {XM3 Y_N A VSS VSS sg13_lv_nmos w=0.30u}} c] $c
} -result {1 {device XM3: w= is given twice} 1 {device XM3: w='0' is not a positive number} 1 {device XM3: no l=}}

test device-5 {an empty length with its value split off fails} -body {
    egal::balance::device {XM3 Y_N A VSS VSS sg13_lv_nmos w=0.30u l= 0.13u}
} -returnCodes error -result {device XM3: parameter 'l=' is not name=value}

test device-7 {a terminal after the parameters fails} -body {
    egal::balance::device {XM3 Y_N A VSS VSS w=0.30u sg13_lv_nmos l=0.13u}
} -returnCodes error -result {device XM3: 'sg13_lv_nmos' after its parameters}

test device-6 {a good line is read with widths in metres} -body {
    set device [egal::balance::device {XM3 Y_N A VSS VSS sg13_lv_nmos w=0.30u l=0.13u}]
    list [dict get $device drain] [dict get $device gate] [dict get $device source] \
         [dict get $device kind] [format %.2e [dict get $device w]] [format %.2e [dict get $device l]]
} -result {Y_N A VSS nmos 3.00e-07 1.30e-07}

test ports-1 {an input rail that is no port fails} -body {
    analysed [fixture missing_port]
} -returnCodes error -result {cell 'egal_and2' has no port B_N}

test ports-2 {a port of no known use fails} -body {
    egal::balance::analyse [schematic egal_buf {Y Y_N A A_N PC VDD VSS EXTRA} \
        [list {*}$latch {*}$buf_pc {*}$buf_gnd]]
} -returnCodes error -result {cell 'egal_buf' has port 'EXTRA', which is no input rail, output or supply}

test classify-1 {a network gate on PC fails} -body {
    analysed [fixture gate_on_pc]
} -returnCodes error -result {device XM2 has its gate on 'PC', not on an input rail, VSS, Y or Y_N}

test classify-2 {a pMOS with its gate on an input rail fails} -body {
    egal::balance::analyse [buffer {XM5 Y A PC VDD sg13_lv_pmos w=0.30u l=0.13u}]
} -returnCodes error -result {device XM5 is a pMOS with its gate on 'A'; only nMOS belong to the network}

test classify-3 {a network device with its body off VSS fails} -body {
    egal::balance::analyse [buffer {XM5 Y VSS PC PC sg13_lv_nmos w=0.30u l=0.13u}]
} -returnCodes error -result {network device XM5 has its body on 'PC', not on VSS}

test classify-4 {a network device on VDD fails} -body {
    egal::balance::analyse [buffer {XM5 Y A VDD VSS sg13_lv_nmos w=0.30u l=0.13u}]
} -returnCodes error -result {network device XM5 has a terminal on 'VDD'}

test classify-5 {devices that reach neither PC nor VSS fail} -body {
    egal::balance::analyse [buffer \
        {XM5 Y_N A   n9 VSS sg13_lv_nmos w=0.30u l=0.13u} \
        {XM6 n9  A   Y  VSS sg13_lv_nmos w=0.30u l=0.13u}]
} -returnCodes error -result {devices XM5, XM6 reach neither PC nor VSS}

test classify-10 {a leaf on two nodes reaches neither PC nor VSS} -body {
    egal::balance::analyse [buffer \
        {XM5 Y_N A   n9 VSS sg13_lv_nmos w=0.30u l=0.13u} \
        {XM6 n9  VSS n8 VSS sg13_lv_nmos w=0.30u l=0.13u} \
        {XM7 n8  A_N Y  VSS sg13_lv_nmos w=0.30u l=0.13u}]
} -returnCodes error -result {devices XM5, XM6, XM7 reach neither PC nor VSS}

test classify-6 {devices that join PC to VSS fail} -body {
    egal::balance::analyse [buffer \
        {XM5 n9 A   PC  VSS sg13_lv_nmos w=0.30u l=0.13u} \
        {XM6 n9 A_N VSS VSS sg13_lv_nmos w=0.30u l=0.13u}]
} -returnCodes error -result {devices XM5, XM6 join PC to VSS}

test classify-7 {a cell without a D_GND copy fails} -body {
    egal::balance::analyse [schematic egal_buf $buf_ports [list {*}$latch {*}$buf_pc]]
} -returnCodes error -result {cell 'egal_buf' has no D_GND copy of the network}

test classify-8 {a latch device on an internal node fails} -body {
    egal::balance::analyse [buffer {XN3 n1 Y VSS VSS sg13_lv_nmos w=0.30u l=0.13u}]
} -returnCodes error -result {latch device XN3 has a terminal on 'n1'}

test classify-9 {latch and copies of the pre-change and2} -body {
    set classified [egal::balance::classify [egal::balance::read_schematic [fixture and2_before]]]
    list [dict get $classified latch] \
         [lmap d [dict get $classified copies D_PC devices] {dict get $d name}] \
         [dict get $classified copies D_PC nodes] \
         [lmap d [dict get $classified copies D_GND devices] {dict get $d name}] \
         [dict get $classified copies D_GND nodes]
} -result {{XP1 XP2 XN1 XN2} {XM1 XM2 XM3 XM4 XM5 XM6} {n1 n2} {XM7 XM8 XM9 XM10 XM11 XM12} {m1 m2}}

#-----------------------------------------------------------------------
# Command line
#-----------------------------------------------------------------------

test cli-1 {every cell with a known function is balanced} -body {
    lassign [run] status output errors
    list $status [regexp -all -line {^egal_\S+} $output] \
         [regexp -all -inline -line {^egal_\S+} $output] \
         [regexp -all {verdict: balanced} $output] $errors
} -result {0 5 {egal_and2 egal_buf egal_nand3 egal_or2 egal_xor2} 5 {}}

test cli-2 {the pre-change and2 exits 1 with its proposal} -body {
    lassign [run [fixture and2_before]] status output errors
    list $status [string match "*rule 4  FAIL*D_PC n1 to Y, D_GND m1 to Y_N*verdict: unbalanced" $output] \
        $errors
} -result {1 1 {}}

test cli-8 {the bare nand3 exits 1 with a leaf and two always-off devices} -body {
    lassign [run [fixture nand3_bare]] status output errors
    list $status [lrange [split $output \n] end-4 end] $errors
} -result {1 {{  proposal: order A B C, 4 added devices per copy} {                leaf on C: D_PC n5 to Y by C and to Y_N by C_N, D_GND m5 to Y_N by C and to Y by C_N} {                always-off: D_PC n1 to Y_N, D_GND m1 to Y} {                always-off: D_PC n2 to n5, D_GND m2 to m5} {  verdict: unbalanced}} {}}

test cli-3 {an option is a usage error} -body {
    lassign [run -all] status output errors
    list $status $output $errors
} -result {2 {} {usage: balance.tcl ?CELL|SCHEMATIC ...?}}

test cli-4 {a missing file fails with nothing on standard output} -body {
    lassign [run [fixture nosuch]] status output errors
    list $status $output [string match "balance.tcl: netlist '*nosuch.spice' cannot be read" $errors]
} -result {1 {} 1}

test cli-5 {a bad schematic after a good cell leaves no partial report} -body {
    lassign [run egal_buf [fixture nokit]] status output errors
    list $status $output [string match "balance.tcl: *nokit.spice: no function is known for cell 'egal_nokit_and2'" $errors]
} -result {1 {} 1}

test cli-6 {an unknown cell name fails} -body {
    lassign [run egal_nokit_and2] status output errors
    list $status $output $errors
} -result {1 {} {balance.tcl: no function is known for cell 'egal_nokit_and2'}}

test cli-7 {a cell named on the command line} -body {
    lassign [run egal_buf] status output errors
    list $status [lindex [split $output \n] 0] [string match "*verdict: balanced" $output] $errors
} -result {0 {egal_buf  cells/egal_buf.spice} 1 {}}

test targets-1 {the run without words takes the known cells, in name order} -body {
    set folder [makeDirectory known]
    foreach cell {egal_xor2 egal_nand3 egal_buf egal_or2 egal_and2} {
        file copy -force [cell_path $cell] $folder
    }
    lmap target [egal::balance::targets {} $folder] {lindex $target 2}
} -result {egal_and2 egal_buf egal_nand3 egal_or2 egal_xor2}

test targets-4 {a schematic without a known function fails the run without words} -body {
    set folder [makeDirectory unknown]
    foreach cell {egal_xor2 egal_nand3 egal_buf egal_or2 egal_and2} {
        file copy -force [cell_path $cell] $folder
    }
    makeFile "* other\n" [file join unknown egal_nokit_and2.spice]
    egal::balance::targets {} $folder
} -returnCodes error -match glob -result {no function is known for cell 'egal_nokit_and2' of *}

test targets-2 {a known cell without its schematic fails} -body {
    set folder [makeDirectory short]
    foreach cell {egal_buf egal_or2 egal_and2} {
        file copy -force [cell_path $cell] $folder
    }
    egal::balance::targets {} $folder
} -returnCodes error -match glob -result {schematic of cell 'egal_xor2' is missing: *egal_xor2.spice}

test targets-3 {words as cells and as files} -body {
    egal::balance::targets {egal_buf x/y.spice z.spice} /base/cells
} -result {{cells/egal_buf.spice /base/cells/egal_buf.spice egal_buf} {x/y.spice x/y.spice {}} {z.spice z.spice {}}}

cleanupTests
