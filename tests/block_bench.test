#=======================================================================
# block_bench.test    block energy bench and its kit version
#=======================================================================

package require tcltest
namespace import tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases block_bench]
source [file join $root char kit_bench.tcl]
source [file join $root char plot_bench.tcl]

proc read_case_file {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc read_case {name} {
    global cases
    read_case_file [file join $cases $name]
}

set pe [egal::block::structure [file join $root block pe.v]]

#-----------------------------------------------------------------------
# Structure and values
#-----------------------------------------------------------------------

test structure-1 {the block's gates by phase, and its capture row} -body {
    set phases {0 0 0 0}
    foreach gate [dict get $pe gates] {
        lset phases [dict get $gate phase] [expr {[lindex $phases [dict get $gate phase]] + 1}]
    }
    list [llength [dict get $pe gates]] $phases [llength [dict get $pe capture]] \
        [lsort [lsearch -all -inline [dict get $pe capture_nets] s0*]]
} -result {32 {10 8 8 6} 24 {s0_q s0_q_n s0_reset_n s0_set_n}}

test structure-2 {a missing netlist fails} -body {
    egal::block::structure [file join $cases none.v]
} -returnCodes error -match glob -result {*none.v: no such netlist}

test structure-3 {a gate without its power-clock fails} -body {
    egal::block::structure [makeFile "module egal_pe (a);
    egal_buf x_one (.Y(a), .Y_N(a_n), .A(b), .A_N(b_n));
endmodule" nopc.v]
} -returnCodes error -match glob -result {*x_one (egal_buf) has no pin PC}

# all ones: p g s_in_d c_in_d high, the nand3s' Y low; hs t low, c_h_e k
# high; s_e u low, k_d c_h_d high; c_f c_h high, s low
test values-1 {weights of every phase for all inputs high, hand-computed} -body {
    set vector [egal::pe::vector 1023]
    egal::block::weights $pe [egal::block::values $pe $vector]
} -result {8 4 4 4}

test values-2 {all inputs low evaluate only the nand3s' Y high} -body {
    egal::block::weights $pe [egal::block::values $pe [egal::pe::vector 0]]
} -result {2 0 0 0}

test values-3 {a gate swapped for another function disagrees with the model} -body {
    set gates [dict get $pe gates]
    set index [lsearch -index 1 $gates x_c_f0]
    set wrong [dict replace [lindex $gates $index] cell egal_and2]
    egal::block::values [dict replace $pe gates [lreplace $gates $index $index $wrong]] \
        [egal::pe::vector 1023]
} -returnCodes error -match glob -result {the netlist gives c_f0 = 0, the model 1}

test values-4 {a gate whose input no one drives fails} -body {
    set gates [dict get $pe gates]
    set index [lsearch -index 1 $gates x_s0]
    set cut [lindex $gates $index]
    dict set cut pins A nowhere
    egal::block::values [dict replace $pe gates [lreplace $gates $index $index $cut]] \
        [egal::pe::vector 5]
} -returnCodes error -match glob -result {no value reaches x_s0}

#-----------------------------------------------------------------------
# Supply split
#-----------------------------------------------------------------------

set small [egal::block::structure [file join $cases structure.v]]

test split-1 {kit devices and their capacitors move to VDD_CAPTURE} -body {
    lassign [egal::block::split_supply [read_case split.spice] $small] text moved
    list $moved [lsearch -all -inline -regexp [split $text \n] {VDD_CAPTURE}]
} -result {3 {{.subckt egal_pe VDD VSS s0 s0_n s0_q PC3  p0 VDD_CAPTURE} {X1 s0_set_n s0 VDD_CAPTURE VDD_CAPTURE sg13_lv_pmos w=1.12u l=0.13u} {X3 x_s0_q/a_10_20# s0 VDD_CAPTURE VDD_CAPTURE sg13_lv_pmos w=1.12u l=0.13u} {C1 VDD_CAPTURE s0_q 0.25f}}}

test split-2 {a subcircuit without VDD fails} -body {
    egal::block::split_supply [string map {"egal_pe VDD VSS" "egal_pe VSS"} [read_case split.spice]] $small
} -returnCodes error -match glob -result {subcircuit egal_pe has no VDD port}

test split-3 {a netlist with nothing of the capture row on VDD fails} -body {
    egal::block::split_supply [read_case split.spice] [dict create capture {} capture_nets {}]
} -returnCodes error -match glob -result {no device or capacitor of the capture row lies on VDD}

test split-4 {a resistor on VDD cannot be placed and fails} -body {
    egal::block::split_supply [string map {"C2 s0 VSS 1f" "R2 s0 VDD 10"} [read_case split.spice]] $small
} -returnCodes error -match glob -result {cannot place a line on VDD: 'R2 s0 VDD 10'}

test split-5 {no egal_pe subcircuit fails} -body {
    egal::block::split_supply [string map {egal_pe other} [read_case split.spice]] $small
} -returnCodes error -match glob -result {expected one subcircuit egal_pe, found 0}

#-----------------------------------------------------------------------
# Chunks and windows
#-----------------------------------------------------------------------

test chunks-1 {fill, measured and following vectors from the order} -body {
    egal::block::chunks {5 6 7 8 9 10 11 12} 4 2
} -result {{first 0 numbers {12 5 6 7}} {first 2 numbers {6 7 8 9}}}

test chunks-2 {chunks that do not divide the vectors fail} -body {
    egal::block::chunks {5 6 7 8 9 10 11 12} 4 3
} -returnCodes error -result {-chunks must divide the 4 vectors, got '3'}

test chunks-3 {more vectors than the order holds fail} -body {
    egal::block::chunks {5 6 7 8} 5 1
} -returnCodes error -result {-vectors must be 1 to 4, got '5'}

test window-1 {a phase's period starts its lag of quarters late, the capture row with PC3} -body {
    list [egal::block::window pc3 2 100e-9] [egal::block::window pc0 2 100e-9] \
        [egal::block::window vdd_capture 2 100e-9]
} -result {2.75e-7 2e-7 2.75e-7}

test deck-1 {the deck measures every supply and output of each period} -body {
    set deck [egal::block::deck [dict create header h.spice netlist b.spice \
        ports {VDD VSS a0 PC0 VDD_CAPTURE} level 1.2 frequency 10 steps 800 numbers {12 5 6 7}]]
    list [regexp -all -line {^meas tran e_} $deck] [regexp -all -line {^meas tran q_} $deck] \
        [regexp -line {^Xblock .*$} $deck line] $line \
        [regexp -line {^meas tran e_pc2_1 .*$} $deck line] $line
} -result {12 12 1 {Xblock vdd 0 a0 pc0 vdd_capture egal_pe} 1 {meas tran e_pc2_1 integ e_pc2 from=1.5e-07 to=2.5e-07}}

#-----------------------------------------------------------------------
# Periods from a log
#-----------------------------------------------------------------------

# chunk0.out: the first chunk of a two-vector run on the extracted block
set numbers [dict get [lindex [egal::block::chunks [egal::pe::order 1] 4 2] 0] numbers]

# e_pc0_1 = 2.17431e-14 J in the log is 21.7431 fJ
test periods-1 {energies in fJ and no output off its rail} -body {
    set result [egal::block::periods [read_case chunk0.out] $numbers 1.2]
    set rows [dict get $result rows]
    list [llength $rows] [lmap row $rows {dict get $row vector}] \
        [format %.4f [dict get [lindex $rows 0] pc0]] \
        [lmap row $rows {dict get $row errors}] [expr {[dict get $result seconds] > 0}]
} -result {2 {466 140} 21.7431 {0 0} 1}

test periods-2 {a missing period's measure fails} -body {
    set text [regsub -line {^e_pc1_2 .*$} [read_case chunk0.out] ""]
    egal::block::periods $text $numbers 1.2
} -returnCodes error -match glob -result {*measure 'e_pc1_2' is missing*}

test periods-3 {a garbled value fails} -body {
    set text [regsub -line {^(q_s0_1\s+=\s+)\S+} [read_case chunk0.out] {\1x1.2}]
    egal::block::periods $text $numbers 1.2
} -returnCodes error -match glob -result {*q_s0_1*}

test periods-4 {a log without run time fails} -body {
    set text [regsub -line {^Total elapsed time.*$} [read_case chunk0.out] ""]
    egal::block::periods $text $numbers 1.2
} -returnCodes error -result {the log gives no elapsed time (rusage)}

test periods-5 {a captured output off its rail is counted} -body {
    set text [regsub -line {^(q_s0_1\s+=\s+)\S+} [read_case chunk0.out] "\\10.6"]
    lmap row [dict get [egal::block::periods $text $numbers 1.2] rows] {dict get $row errors}
} -result {1 0}

# chunk0.out and chunk1.out: both chunks of the two-vector run; PC0 over
# the four periods 21.7431 21.8834 22.6485 21.4410 fJ has a mean of 21.9290,
# and with the weights 5 4 5 5 of the present netlist a correlation of
# 0.0456 / sqrt(0.75 * 0.79246)
test collect-1 {figures of both chunks of a short run} -body {
    set chunks [egal::block::chunks [egal::pe::order 1] 4 2]
    lassign [egal::block::collect $chunks [list [read_case chunk0.out] [read_case chunk1.out]] \
        egal::block::periods 1.2] rows table
    set figures [egal::block::figures $rows $pe 4]
    list [llength $rows] [llength [split $table \n]] \
        [format %.4f [dict get $figures pc0 eav]] [format %.3f [dict get $figures pc0 ned]] \
        [format %+.4f [dict get $figures pc0 correlation]] [format %+.4f [dict get $figures pc2 correlation]] \
        [egal::block::strongest $figures]
} -result {4 3 21.9290 5.331 +0.0591 -0.9339 pc2}

test collect-2 {a chunk whose log is missing fails} -body {
    set chunks [egal::block::chunks [egal::pe::order 1] 4 2]
    egal::block::collect $chunks [list [read_case chunk0.out] ""] egal::block::periods 1.2
} -returnCodes error -match glob -result {*measure 'e_pc0_1' is missing*}

test run-1 {a chunk with its deck unchanged and a finished log keeps it} -body {
    set folder [file join [temporaryDirectory] kept]
    file delete -force $folder
    file mkdir $folder
    set deck [file join $folder block.sp]
    egal::spice::update $deck "* kept\n.end\n"
    egal::spice::update [file join $folder block.out] "e_pc0_1 = 1e-15\nbench done\n"
    egal::block::run_chunks [list [list $deck "* kept\n.end\n" $folder]] 1 0
} -cleanup {
    file delete -force $folder
} -result [list "e_pc0_1 = 1e-15\nbench done\n"] -output "1 chunks, 1 with their logs kept from an earlier run of the same deck\n"

test run-2 {a changed netlist reruns it, and a deck that stops short fails} -body {
    set folder [file join [temporaryDirectory] rerun]
    file delete -force $folder
    file mkdir $folder
    set deck [file join $folder block.sp]
    egal::spice::update $deck "* short\n.end\n"
    egal::spice::update [file join $folder block.out] "bench done\n"
    egal::block::run_chunks [list [list $deck "* short\n.end\n" $folder]] 1 1
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {1 of 1 runs failed: run *rerun/block.sp failed*}

#-----------------------------------------------------------------------
# Correlation
#-----------------------------------------------------------------------

test correlation-1 {a straight rising line gives +1} -body {
    format %.6f [egal::block::correlation {1 2 3 4} {2.5 4.5 6.5 8.5}]
} -result 1.000000

test correlation-2 {a falling line gives -1} -body {
    format %.6f [egal::block::correlation {1 2 3 4} {8 6 4 2}]
} -result -1.000000

test correlation-3 {a symmetric series gives 0} -body {
    format %.6f [egal::block::correlation {1 2 3} {1 0 1}]
} -result 0.000000

# x 1 2 3 4, y 1 3 2 4: sxy 4, sxx 5, syy 5
test correlation-4 {a hand-computed value} -body {
    format %.6f [egal::block::correlation {1 2 3 4} {1 3 2 4}]
} -result 0.800000

test correlation-5 {a series of length one fails} -body {
    egal::block::correlation {3} {1.5}
} -returnCodes error -result {a correlation needs at least two values, got 1}

test correlation-6 {a missing period fails} -body {
    egal::block::correlation {1 2 3} {1.5 2.5}
} -returnCodes error -result {series of 3 and 2 values}

test correlation-7 {a constant series leaves it undefined and fails} -body {
    egal::block::correlation {2 2 2} {1 2 3}
} -returnCodes error -match glob -result {*undefined}

test correlation-8 {a garbled value fails} -body {
    egal::block::correlation {1 2 3} {1 two 3}
} -returnCodes error -result {not a number: 'two'}

#-----------------------------------------------------------------------
# Figures and the strongest phase
#-----------------------------------------------------------------------

proc row {vector energy} {
    dict create vector $vector pc0 $energy pc1 $energy pc2 $energy pc3 $energy \
        vdd $energy vdd_capture $energy errors 0
}

# vectors 0, 1023, 0: PC0 weights 0, 8, 0
test figures-1 {statistics and correlation of each supply} -body {
    set figures [egal::block::figures [list [row 0 10.0] [row 1023 12.0] [row 0 10.0]] $pe 3]
    list [format %.4f [dict get $figures pc0 eav]] [format %.3f [dict get $figures pc0 ned]] \
        [format %.4f [dict get $figures pc0 correlation]]
} -result {10.6667 16.667 1.0000}

test figures-2 {a missing period fails} -body {
    egal::block::figures [list [row 0 10.0] [row 1023 12.0]] $pe 3
} -returnCodes error -result {2 measured periods, expected 3}

test spread-1 {a supply whose mean is not positive has no %NED or %NSD} -body {
    set spread [egal::block::spread {-0.5 0.25 0.1} 3]
    list [format %.4f [dict get $spread eav]] [dict get $spread ned] [dict get $spread nsd] \
        [dict get $spread max] [dict get $spread min]
} -result {-0.0500 {} {} 0.25 -0.5}

test spread-2 {a positive mean keeps them} -body {
    set spread [egal::block::spread {-0.5 2.0 1.5} 3]
    format %.3f [dict get $spread ned]
} -result 125.000

test spread-3 {a garbled energy fails} -body {
    egal::block::spread {1.0 nan 2.0} 3
} -returnCodes error -result {period energy is not a number: 'nan'}

test figures-3 {egal sums the power-clocks and the cells' VDD of each period} -body {
    set rows [list [row 0 1.0] [row 1023 2.0] [row 0 1.0]]
    format %.4f [dict get [egal::block::figures $rows $pe 3] egal eav]
} -result 6.6667

test strongest-1 {the larger magnitude wins in either order} -body {
    set one [dict create pc0 {correlation 0.2} pc1 {correlation -0.6} pc2 {correlation 0.1} pc3 {correlation 0.5}]
    set two [dict create pc0 {correlation 0.6} pc1 {correlation -0.2} pc2 {correlation 0.1} pc3 {correlation 0.5}]
    list [egal::block::strongest $one] [egal::block::strongest $two]
} -result {pc1 pc0}

test strongest-2 {a phase without figures fails} -body {
    egal::block::strongest [dict create pc0 {correlation 0.2} pc1 {correlation 0.1} pc3 {correlation 0.5}]
} -returnCodes error -result {no figures for pc2}

#-----------------------------------------------------------------------
# Planted case and second measurement
#-----------------------------------------------------------------------

proc figures_file {name pc0} {
    set lines [list "# case" "supply eav_fJ ned_pct nsd_pct correlation"]
    foreach supply {pc0 pc1 pc2 pc3 vdd vdd_capture egal} {
        set r [expr {$supply eq "pc0" ? $pc0 : 0.1}]
        lappend lines "$supply 20.0 5.0 1.0 $r"
    }
    makeFile [join $lines \n] $name
}

test raised-1 {a planted load that raises the correlation passes} -body {
    egal::block::raised [figures_file base.txt +0.1000] [figures_file planted.txt +0.1001] pc0
} -match glob -result {*raises pc0's correlation from +0.1000 to +0.1001}

test raised-2 {an equal correlation is a miss} -body {
    egal::block::raised [figures_file base.txt +0.1000] [figures_file planted.txt +0.1000] pc0
} -returnCodes error -match glob -result {the planted load leaves pc0's correlation at *}

test raised-3 {a lower correlation is a miss} -body {
    egal::block::raised [figures_file base.txt +0.3] [figures_file planted.txt -0.4] pc0
} -returnCodes error -match glob -result {*at -0.4000 against +0.3000}

test raised-4 {a figures file without a supply fails} -body {
    egal::block::raised [makeFile "pc0 20 5 1 0.1" short.txt] [figures_file planted.txt 0.2] pc0
} -returnCodes error -match glob -result {*no figures for pc1}

test read-1 {n/a stands for %NED and %NSD, and is read back} -body {
    set path [figures_file na.txt 0.2]
    set handle [open $path a]
    puts $handle "extra line that is not a row"
    close $handle
    set text [string map {"vdd 20.0 5.0 1.0" "vdd -0.02 n/a n/a"} [read_case_file $path]]
    dict get [egal::block::read_figures [makeFile $text na.txt]] vdd
} -result {eav -0.02 ned n/a nsd n/a correlation 0.1}

test read-2 {n/a in place of Eav fails} -body {
    set text [string map {"pc1 20.0" "pc1 n/a"} [read_case_file [figures_file bad.txt 0.2]]]
    egal::block::read_figures [makeFile $text bad.txt]
} -returnCodes error -match glob -result {*pc1 has 'n/a' where a number belongs}

test read-3 {a supply listed twice fails} -body {
    set path [figures_file twice.txt 0.2]
    set text "[read_case_file $path]\npc2 1 1 1 0.1"
    egal::block::read_figures [makeFile $text twice.txt]
} -returnCodes error -match glob -result {*pc2 is listed twice}

test update-1 {a file is written only when its content changes} -body {
    set path [makeFile "" update.txt]
    list [egal::spice::update $path "one\n"] [egal::spice::update $path "one\n"] \
        [egal::spice::update $path "two\n"]
} -result {1 0 1}

proc gates_of {sums} {
    set gates {}
    foreach sum $sums phase {0 1 2 3} {
        lappend gates [dict create gate x$phase phase $phase eav $sum]
    }
    return $gates
}

proc block_of {eav} {
    set figures [dict create]
    foreach supply {pc0 pc1 pc2 pc3} {
        dict set figures $supply eav $eav
    }
    dict set figures vdd eav 0.0
    return $figures
}

test compare-1 {sums just inside the tolerance pass} -body {
    lindex [egal::block::compare [block_of 10.0] [gates_of {7.70 7.70 14.28 14.28}]] 1
} -result 0

test compare-2 {sums just past the tolerance, on either side, miss} -body {
    lindex [egal::block::compare [block_of 10.0] [gates_of {7.68 7.70 14.28 14.30}]] 1
} -result 2

test compare-5 {a listed miss is reported and does not count} -body {
    lassign [egal::block::compare [block_of 10.0] [gates_of {10 10 10 20}] PC3] text misses
    list $misses [regexp {PC3 .*listed miss, outside 30 %} $text]
} -result {0 1}

test compare-6 {a listed row inside the tolerance counts} -body {
    lassign [egal::block::compare [block_of 10.0] [gates_of {10 10 10 10}] PC3] text misses
    list $misses [regexp {listed as a miss but inside} $text]
} -result {1 1}

test compare-7 {a listed name that is no row fails} -body {
    egal::block::compare [block_of 10.0] [gates_of {10 10 10 10}] PC4
} -returnCodes error -result {listed miss 'PC4' is not a row of the comparison}

test compare-3 {a phase without gates fails} -body {
    egal::block::compare [block_of 10.0] [lrange [gates_of {10 10 10 10}] 0 2]
} -returnCodes error -result {no gate on PC3 in the per-gate figures}

test compare-4 {a garbled per-gate line fails} -body {
    egal::block::read_gates [makeFile "x_p0 egal_and2 PC0 4.7x 8.2 2.5 0" gates.txt]
} -returnCodes error -match glob -result {*line 1: expected gate cell PCk eav ned nsd errors*}

#-----------------------------------------------------------------------
# Kit version
#-----------------------------------------------------------------------

test kit-1 {cells and pins of a gate-level netlist} -body {
    set cells [egal::kit::instances [makeFile "module egal_pe_kit(a0, s0);
  sg13g2_inv_1 _1_ (.A(a0), .Y(_0_));
  sg13g2_inv_1 _2_ (.A(_0_), .Y(s0));
endmodule" kit.v]]
    list [llength $cells] [lindex $cells 1] [egal::kit::node _0_] [egal::kit::node s0]
} -result {2 {sg13g2_inv_1 _2_ {A _0_ Y s0}} w_0_ s0}

test kit-2 {an assign between nets fails} -body {
    egal::kit::instances [makeFile "module egal_pe_kit(a0, s0);
  sg13g2_inv_1 _1_ (.A(a0), .Y(s0));
  assign c_h0 = s0;
endmodule" assign.v]
} -returnCodes error -match glob -result {*statement not understood: 'assign c_h0 = s0'}

test kit-3 {an input switches at each period's start with the bench's edge} -body {
    egal::stimulus::switched Va0 a0 {1 0 0 1} 100e-9 1.2 0.1e-9
} -result {Va0 a0 0 PWL(0 1.2 1e-07 1.2 1.001e-07 0 2e-07 0 2.001e-07 0 3e-07 0 3.001e-07 1.2)}

# vector 1023 after 0: ten inputs high and changed; outputs c_h c_f high
test kit-4 {hand-computed weights and distances} -body {
    egal::kit::counts 1023 0
} -result {input_weight 10 output_weight 4 input_distance 10 output_distance 4}

test kit-5 {a deck leaves no cell port open} -body {
    egal::kit::deck [dict create header h netlists {} level 1.2 frequency 10 steps 800 \
        numbers {0 1 2} cells {{sg13g2_inv_1 _1_ {A a0} {Y A VDD VSS}}}]
} -returnCodes error -result {_1_ (sg13g2_inv_1) leaves port Y open}

set kit_numbers [dict get [lindex [egal::block::chunks [egal::pe::order 1] 4 2] 0] numbers]

# e_vdd_1 in kit_chunk0.out, in fJ
test kit-6 {a kit log's periods, with their outputs on their rails} -body {
    set result [egal::kit::periods [read_case kit_chunk0.out] $kit_numbers 1.2]
    set rows [dict get $result rows]
    list [llength $rows] [format %.4f [dict get [lindex $rows 0] vdd]] \
        [lmap row $rows {dict get $row previous}] [lmap row $rows {dict get $row errors}]
} -result [list 2 40.5792 [lrange $kit_numbers 0 1] {0 0}]

test kit-7 {an output off its rail is counted} -body {
    set text [regsub -line {^(o_c_h0_2\s+=\s+)\S+} [read_case kit_chunk0.out] "\\10.61"]
    lmap row [dict get [egal::kit::periods $text $kit_numbers 1.2] rows] {dict get $row errors}
} -result {0 1}

test kit-8 {a missing period's measure fails} -body {
    set text [regsub -line {^e_vdd_2 .*$} [read_case kit_chunk0.out] ""]
    egal::kit::periods $text $kit_numbers 1.2
} -returnCodes error -match glob -result {*measure 'e_vdd_2' is missing*}

#-----------------------------------------------------------------------
# Plot
#-----------------------------------------------------------------------

proc block_periods {name lines} {
    set text "# case\nvector pc0 pc1 pc2 pc3 vdd vdd_capture errors\n[join $lines \n]"
    makeFile $text $name
}

# vector 1023 puts 8 true rails high on PC0, vector 0 the two nand3 Y rails
test plot-1 {points of a phase: its weight and its energy} -body {
    egal::plot::block_points [block_periods p.txt {
        "1023 21.5 28.0 18.0 25.0 0.01 1480.0 0" "0 22.5 28.1 18.1 25.1 -0.02 1479.0 0"}] 0
} -result {{8 21.5} {2 22.5}}

test plot-2 {a garbled period fails} -body {
    egal::plot::block_points [block_periods g.txt {
        "1023 21.5 28.0 18.0 25.0 0.01 1480.0 0" "0 22.5x 28.1 18.1 25.1 -0.02 1479.0 0"}] 0
} -returnCodes error -match glob -result {*line 4: '22.5x' is not a number}

test plot-3 {one period is too few} -body {
    egal::plot::block_points [block_periods one.txt {"1023 21.5 28.0 18.0 25.0 0.01 1480.0 0"}] 0
} -returnCodes error -match glob -result {*fewer than two periods}

test plot-4 {a short line fails} -body {
    egal::plot::kit_points [makeFile "vector vdd in_w out_w in_d out_d errors\n3 40.1 2 1 2 1" short.txt]
} -returnCodes error -match glob -result {*line 2: expected 7 values*}

cleanupTests
