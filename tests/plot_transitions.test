#=======================================================================
# plot_transitions.test    SVG of energy per input transition
#=======================================================================

package require tcltest
namespace import tcltest::*

set root   [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root char plot_transitions.tcl]
set cases  [file join $root tests cases transitions]
source $script

#-----------------------------------------------------------------------
# Helpers
#-----------------------------------------------------------------------

proc case {name} {
    global cases
    file join $cases $name
}

# panel spec of a cell and its kit cell from case files
proc spec {cell egal kit_cell kit} {
    list $cell [case $egal] $kit_cell [case $kit]
}

set and2        [spec egal_and2 and2_egal.txt sg13g2_and2_1 and2_kit.txt]
set and2_loaded [spec egal_and2 and2_egal.txt sg13g2_and2_1 and2_kit_loaded.txt]
set or2         [spec egal_or2 or2_egal.txt sg13g2_or2_1 or2_kit.txt]
set xor2        [spec egal_xor2 xor2_egal.txt sg13g2_xor2_1 xor2_kit.txt]
set buf         [spec egal_buf buf_egal.txt sg13g2_buf_1 buf_kit.txt]
set nand3       [spec egal_nand3 nand3_egal.txt sg13g2_nand3_1 nand3_kit.txt]
set run         "make corners of 2026-12-21, revision abc1234"

# shared scale of panel specs as {low high step}
proc range {args} {
    set panels [lmap spec $args {
        dict create cell [lindex $spec 0] kit_cell [lindex $spec 2] \
            rows [egal::transitions::pair [lindex $spec 1] [lindex $spec 3]]
    }]
    set range [egal::transitions::scale $panels]
    list [dict get $range low] [dict get $range high] [dict get $range step]
}

# run the script; returns its exit status and output
proc plot {args} {
    global script
    set status 0
    if {[catch {exec [info nameofexecutable] $script {*}$args 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] 2]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    list $status $output
}

#-----------------------------------------------------------------------
# Reading
#-----------------------------------------------------------------------

test read-1 {egal bench file: 16 transitions, 0->3 at 5.46 fJ on line 7} -body {
    set rows [egal::transitions::read_energies [case and2_egal.txt]]
    list [dict size $rows] [dict get $rows {0 3}]
} -result {16 {5.46 7}}

test read-2 {kit bench file keeps zero and negative energies} -body {
    set rows [egal::transitions::read_energies [case and2_kit.txt]]
    list [dict size $rows] [dict get $rows {0 0}] [dict get $rows {1 1}] [dict get $rows {0 3}]
} -result {16 {0.0 2} {-0.004 9} {4.31 7}}

test read-3 {one-input file in bench order} -body {
    dict keys [egal::transitions::read_energies [case buf_egal.txt]]
} -result {{0 0} {0 1} {1 1} {1 0}}

test read-4 {three-input kit file: 64 transitions, 7->0 at 24.3792 fJ on the last line} -body {
    set rows [egal::transitions::read_energies [case nand3_kit.txt]]
    list [dict size $rows] [dict get $rows {7 0}]
} -result {64 {24.3792 65}}

test pair-1 {transitions sorted by from, then to, with both energies} -body {
    set rows [egal::transitions::pair [case and2_egal.txt] [case and2_kit.txt]]
    list [llength $rows] [lrange $rows 0 4] [lindex $rows end]
} -result {16 {{0 0 5.42 0.0} {0 1 5.44 0.412} {0 2 5.43 0.398} {0 3 5.46 4.31} {1 0 5.41 0.053}} {3 3 5.42 -0.002}}

test label-1 {states in binary, first input as the most significant bit} -body {
    list [egal::transitions::label 1 3 2] [egal::transitions::label 2 0 2] \
        [egal::transitions::label 1 0 1] \
        [egal::transitions::width {{0 0} {3 1}}] [egal::transitions::width {{0 1} {1 0}}]
} -result {01->11 10->00 1->0 2 1}

#-----------------------------------------------------------------------
# Errors
#-----------------------------------------------------------------------

test error-1 {a missing file fails} -body {
    egal::transitions::read_energies [case none.txt]
} -returnCodes error -match glob -result {*transitions/none.txt: no such energies file}

test error-2 {a header with energy_fJ before to fails} -body {
    egal::transitions::read_energies [case header_swapped.txt]
} -returnCodes error -match glob -result {*header_swapped.txt line 1: the header must begin with 'cycle from to energy_fJ', got 'cycle from energy_fJ to out out_exp'}

test error-3 {a file that starts with data fails on its first line} -body {
    egal::transitions::read_energies [case header_missing.txt]
} -returnCodes error -match glob -result {*header_missing.txt line 1: the header must begin with*got '1 0 0 0.00000 0.00012 0.000'}

test error-4 {an empty file fails} -body {
    egal::transitions::read_energies [case empty.txt]
} -returnCodes error -match glob -result {*empty.txt: no header line}

test error-5 {a garbled energy fails} -body {
    egal::transitions::read_energies [case garbled_energy.txt]
} -returnCodes error -match glob -result {*garbled_energy.txt line 6: energy_fJ '0.O4800' is not a number}

test error-6 {a garbled input state fails} -body {
    egal::transitions::read_energies [case garbled_state.txt]
} -returnCodes error -match glob -result {*garbled_state.txt line 9: from '1a' is not a whole number}

test error-7 {an egal line one column short fails} -body {
    egal::transitions::read_energies [case short_line.txt]
} -returnCodes error -match glob -result {*short_line.txt line 7: 13 columns, the header has 14}

test error-8 {a kit line one column long fails} -body {
    egal::transitions::read_energies [case long_line.txt]
} -returnCodes error -match glob -result {*long_line.txt line 3: 7 columns, the header has 6}

test error-9 {a transition that occurs twice fails} -body {
    egal::transitions::read_energies [case repeated.txt]
} -returnCodes error -match glob -result {*repeated.txt line 12: transition 1->2 is already on line 10}

test error-10 {a transition missing from the kit file fails at its egal line} -body {
    egal::transitions::pair [case and2_egal.txt] [case and2_kit_missing.txt]
} -returnCodes error -match glob -result {*and2_egal.txt line 15: transition 2->3 is not in *and2_kit_missing.txt}

test error-11 {a transition missing from the egal file fails at its kit line} -body {
    egal::transitions::pair [case and2_egal_missing.txt] [case and2_kit.txt]
} -returnCodes error -match glob -result {*and2_kit.txt line 17: transition 3->0 is not in *and2_egal_missing.txt}

test error-12 {a one-input egal file against a two-input kit file fails} -body {
    egal::transitions::pair [case buf_egal.txt] [case and2_kit.txt]
} -returnCodes error -match glob -result {*and2_kit.txt line 5: transition 0->2 is not in *buf_egal.txt}

test error-13 {no panel fails} -body {
    egal::transitions::svg $run {}
} -returnCodes error -match glob -result {no panel given*}

test error-14 {the script with no panel exits 1} -body {
    plot [file join [temporaryDirectory] none.svg] $run
} -match glob -result {1 {plot_transitions.tcl: no panel given*}}

test error-15 {the script exits 1 on a missing file and writes no SVG} -setup {
    set output [file join [temporaryDirectory] missing.svg]
    file delete $output
} -body {
    lassign [plot $output $run {*}$and2 egal_buf [case none.txt] sg13g2_buf_1 [case buf_kit.txt]] status message
    list $status [string match "plot_transitions.tcl: *none.txt: no such energies file" $message] \
        [file exists $output]
} -result {1 1 0}

test error-16 {the script exits 2 on a panel short of an argument} -body {
    plot [file join [temporaryDirectory] short.svg] $run egal_and2 [case and2_egal.txt] sg13g2_and2_1
} -match glob -result {2 {usage: plot_transitions.tcl SVG RUN CELL*}}

#-----------------------------------------------------------------------
# Scale
#-----------------------------------------------------------------------

# egal_and2 peaks at 5.46 fJ against the kit's 4.31 fJ; the loaded kit
# file peaks at 12.74 fJ against egal's 5.46 fJ. The buffer peaks lower.
test scale-1 {largest in the egal file, its panel first} -body {
    range $and2 $buf
} -result {-0.004 6.0 2.0}

test scale-2 {largest in the egal file, its panel last} -body {
    range $buf $and2
} -result {-0.004 6.0 2.0}

test scale-3 {largest in the kit file, its panel first} -body {
    range $and2_loaded $buf
} -result {-0.004 15.0 5.0}

test scale-4 {largest in the kit file, its panel last} -body {
    range $buf $and2_loaded
} -result {-0.004 15.0 5.0}

test scale-5 {no energy below zero keeps the axis at zero} -body {
    range [spec egal_and2 and2_egal.txt egal_and2 and2_egal.txt]
} -result {0.0 6.0 2.0}

test scale-6 {a largest energy on a tick is the top, not one step below it} -body {
    set panel [dict create rows {{0 0 0.4 0.1} {0 1 0.3 0.2}}]
    set range [egal::transitions::scale [list $panel]]
    list [format %.3f [dict get $range high]] [format %.3f [dict get $range step]]
} -result {0.400 0.100}

#-----------------------------------------------------------------------
# Page layout
#-----------------------------------------------------------------------

# panel of count transitions
proc transitions {count} {
    dict create rows [lrepeat $count {0 0 1.0 1.0}]
}

test span-1 {37 transitions at 14 px fit one 520 px column, 38 span the row} -body {
    list [egal::transitions::span [transitions 37]] [egal::transitions::span [transitions 38]]
} -result {1 2}

test place-1 {two-input panels two a row, the three-input panel on a row of its own} -body {
    egal::transitions::place [list [transitions 16] [transitions 16] [transitions 16] [transitions 4] \
        [transitions 64]]
} -result {{0 0 1} {0 1 1} {1 0 1} {1 1 1} {2 0 2}}

test place-2 {a spanning panel after one column starts a new row, and so does the panel after it} -body {
    egal::transitions::place [list [transitions 4] [transitions 64] [transitions 16]]
} -result {{0 0 1} {1 0 2} {2 0 1}}

#-----------------------------------------------------------------------
# SVG
#-----------------------------------------------------------------------

test svg-1 {one bar per transition and family over the four panels} -body {
    set text [egal::transitions::svg $run [list $and2 $or2 $xor2 $buf]]
    list [regexp -all {class="egal"><title>} $text] [regexp -all {class="kit"><title>} $text] \
        [regexp -all {class="title">} $text]
} -result {52 52 4}

test svg-2 {the run is named in the caption} -body {
    set text [egal::transitions::svg $run [list $buf]]
    regexp -inline {<text[^>]*class="caption">[^<]*</text>} $text
} -result {{<text x="80" y="44" class="caption">Run: make corners of 2026-12-21, revision abc1234</text>}}

test svg-3 {markup in the run is escaped} -body {
    set text [egal::transitions::svg {corners <tt> & ss} [list $buf]]
    regexp -inline {Run: [^<]*} $text
} -result {{Run: corners &lt;tt&gt; &amp; ss}}

test svg-4 {transitions labelled in binary, two bits for and2, one for buf} -body {
    set text [egal::transitions::svg $run [list $and2 $buf]]
    list [regexp -all {>[01][01]->[01][01]</text>} $text] [regexp -all {>[01]->[01]</text>} $text] \
        [regexp -all {>01->11</text>} $text]
} -result {16 4 1}

# xor2's egal cell peaks at 8.93 fJ, so every panel runs 0 to 10 fJ
test svg-5 {every panel carries the same top tick} -body {
    set text [egal::transitions::svg $run [list $and2 $or2 $xor2 $buf]]
    regexp -all {class="tick" text-anchor="end">10</text>} $text
} -result 4

# 220 px for 6 fJ, so 5.46 fJ is 200.2 px
test svg-6 {bar height is the energy on the shared scale} -body {
    set text [egal::transitions::svg $run [list [spec egal_and2 and2_egal.txt egal_and2 and2_egal.txt]]]
    regexp -inline {height="[0-9.]+" class="egal"><title>00->11 egal 5.460 fJ</title>} $text
} -result {{height="200.2" class="egal"><title>00->11 egal 5.460 fJ</title>}}

test svg-8 {the three-input panel: 64 bar pairs with three-bit labels across the row below the others} -body {
    set text [egal::transitions::svg $run [list $and2 $or2 $xor2 $buf $nand3]]
    list [regexp -all {>[01]{3}->[01]{3}</text>} $text] [regexp -all {class="egal"><title>[01]{3}->} $text] \
        [regexp -all {class="kit"><title>[01]{3}->} $text] \
        [regexp -all -inline {<rect x="80.0" y="[0-9.]+" width="[0-9]+" height="220" class="frame"/>} $text] \
        [regexp -inline {<svg [^>]*>} $text]
} -result {64 64 64 {{<rect x="80.0" y="100.0" width="520" height="220" class="frame"/>} {<rect x="80.0" y="450.0" width="520" height="220" class="frame"/>} {<rect x="80.0" y="800.0" width="1130" height="220" class="frame"/>}} {{<svg xmlns="http://www.w3.org/2000/svg" width="1300" height="1150" viewBox="0 0 1300 1150">}}}

test svg-7 {the script writes the SVG and exits 0} -setup {
    set output [file join [temporaryDirectory] transitions.svg]
    file delete $output
} -body {
    set result [plot $output $run {*}$and2 {*}$or2 {*}$xor2 {*}$buf]
    set handle [open $output]
    set text [read $handle]
    close $handle
    list $result [string match {<?xml*</svg>} [string trim $text]] [string match "*Run: $run*" $text]
} -cleanup {
    file delete $output
} -result {{0 {}} 1 1}

cleanupTests
