#=======================================================================
# shapes.test    routed shapes and power-clock crossings
#=======================================================================

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases shapes]
source [file join $root char shapes.tcl]

proc near {value expected {tolerance 1e-9}} {
    expr {abs($value - $expected) <= $tolerance * max(1.0, abs($expected))}
}

proc shapes {} {
    global cases
    egal::shapes::read_shapes [file join $cases small.txt]
}

# the fixture with one line replaced
proc changed {old new} {
    global cases
    set handle [open [file join $cases small.txt]]
    set text [read $handle]
    close $handle
    if {[string first $old $text] < 0} {
        error "no line '$old' in the fixture"
    }
    makeFile [string map [list $old $new] $text] changed.txt
}

#-----------------------------------------------------------------------
# Shapes file
#-----------------------------------------------------------------------

test read-1 {rectangles of each net, comments left out} -body {
    set shapes [shapes]
    list [dict keys $shapes] [dict get $shapes p]
} -result {{PC0 PC1 a a_n p p_n q q_n} {{Metal2 1.900 7.900 2.100 12.100} {Metal3 3.900 11.701 6.100 11.901} {Metal2 1.900 12.000 2.100 12.300}}}

test read-2 {rectangles of named nets, in the order named} -body {
    egal::shapes::of [shapes] {q_n PC1}
} -result {{Metal4 11.700 29.000 11.900 31.100} {Metal4 19.900 30.000 20.100 30.720}\
    {Metal4 24.900 0.000 25.100 5.000} {Metal5 26.000 40.000 28.000 40.400}}

test read-3 {a net without shapes fails} -body {
    egal::shapes::of [shapes] {z}
} -returnCodes error -result {net z has no routed shapes}

test read-4 {a missing file fails} -body {
    egal::shapes::read_shapes [file join $cases no_such.txt]
} -returnCodes error -match glob -result {*no_such.txt: no such shapes file}

test read-5 {a line short of a number fails, naming its line} -body {
    egal::shapes::read_shapes [changed "q_n   Metal4    11.700   29.000   11.900   31.100" \
        "q_n   Metal4    11.700   29.000   11.900"]
} -returnCodes error -match glob -result {*changed.txt line 21: expected a net, a layer and four numbers: *}

test read-6 {a garbled number fails} -body {
    egal::shapes::read_shapes [changed "11.701" "11.7o1"]
} -returnCodes error -match glob -result {*changed.txt line 15: '11.7o1' is not a number}

test read-7 {corners given upper right first fail} -body {
    egal::shapes::read_shapes [changed "a     Metal4     0.900    0.000    1.100   11.100" \
        "a     Metal4     1.100   11.100    0.900    0.000"]
} -returnCodes error -match glob -result {*changed.txt line 10: the corners are not lower left and upper right}

test read-8 {a file of comments only fails} -body {
    egal::shapes::read_shapes [makeFile "# nothing routed\n" empty.txt]
} -returnCodes error -match glob -result {*empty.txt: no shapes}

#-----------------------------------------------------------------------
# Coupling halo
#-----------------------------------------------------------------------

test halo-1 {Magic's coupling halo} -body {
    egal::shapes::sidehalo [file join $cases extract.tech]
} -result 8

test halo-2 {extraction rules without a sidehalo line fail} -body {
    egal::shapes::sidehalo [file join $cases no_sidehalo.tech]
} -returnCodes error -match glob -result {*no_sidehalo.tech: no sidehalo line}

test halo-3 {a sidehalo in other units than microns fails} -body {
    set path [makeFile "extract\n style ngspice\n units lambda\n sidehalo 8\nend\n" lambda.tech]
    egal::shapes::sidehalo $path
} -returnCodes error -match glob -result {*lambda.tech line 4: sidehalo is in units 'lambda', not microns}

test halo-4 {missing extraction rules fail} -body {
    egal::shapes::sidehalo [file join $cases no_such.tech]
} -returnCodes error -match glob -result {*no_such.tech: no such Magic technology file}

#-----------------------------------------------------------------------
# Stripes, landings, crossings and passes
#-----------------------------------------------------------------------

test stripes-1 {stripes and landings of the fixture's power-clocks} -body {
    set pc [egal::shapes::of [shapes] {PC0 PC1}]
    list [egal::shapes::stripes $pc] [egal::shapes::landings $pc]
} -result {{{Metal5 0.000 9.800 30.000 10.200} {Metal4 24.900 0.000 25.100 5.000} {Metal5 26.000 40.000 28.000 40.400}}\
    {{Metal3 5.000 19.900 5.720 20.100} {Metal4 19.900 30.000 20.100 30.720}}}

# 2 um is a landing, 2.001 a stripe; Metal5 is a stripe however short;
# TopMetal1 and Metal2 are neither
test stripes-2 {just inside and just past 2 um, and the layers} -body {
    set pc {{Metal3 0 0 2.0 0.2} {Metal4 0 0 0.2 2.001} {Metal5 0 0 0.5 0.2}
        {TopMetal1 0 0 1.64 40} {Metal2 0 0 0.2 0.7}}
    list [egal::shapes::stripes $pc] [egal::shapes::landings $pc]
} -result {{{Metal4 0 0 0.2 2.001} {Metal5 0 0 0.5 0.2}} {{Metal3 0 0 2.0 0.2}}}

# p: Metal2 over PC0's Metal5 stripe; q: Metal3 under PC1's Metal4
# strap; a: Metal4 over the stripe; the others cross nothing
test crossings-1 {crossings of the fixture's rails} -body {
    set shapes [shapes]
    set stripes [egal::shapes::stripes [egal::shapes::of $shapes {PC0 PC1}]]
    lmap net {p p_n q q_n a a_n} {egal::shapes::crossings [dict get $shapes $net] $stripes}
} -result {1 0 1 0 1 0}

# one segment over two stripes is two crossings; a segment on the
# stripe's own layer, or touching it only along an edge, is none
test crossings-2 {one a segment and stripe, another layer only, overlap of some area} -body {
    set stripes {{Metal5 0 1 10 1.4} {Metal5 0 3 10 3.4} {Metal3 0 6 10 6.2}}
    list [egal::shapes::crossings {{Metal4 2 0 2.2 4}} $stripes] \
        [egal::shapes::crossings {{Metal3 2 5 2.2 7}} $stripes] \
        [egal::shapes::crossings {{Metal4 2 1.4 2.2 3}} $stripes]
} -result {2 0 0}

proc passes {net} {
    set shapes [shapes]
    set landings [egal::shapes::landings [egal::shapes::of $shapes {PC0 PC1}]]
    lassign [egal::shapes::passed [dict get $shapes $net] $landings 8] count nearest
    list $count [expr {$nearest eq "" ? "-" : [near $nearest [dict get {p 7.999 q 7.8 q_n 8.0} $net]]}]
}

# p faces PC0's Metal3 landing 7.999 um below it, p_n 8.001 um above
# it; q faces PC1's Metal4 landing 7.8 um to its right, q_n 8.0 um to
# its left; a and a_n face none on their layers
test passed-1 {landings within the halo, and the nearest gap} -body {
    lmap net {p p_n q q_n a a_n} {passes $net}
} -result {{1 1} {0 -} {1 1} {1 1} {0 -} {0 -}}

# two segments facing one landing count it once, at the nearer gap;
# a segment on another layer, or only diagonal to it, does not face it
test passed-2 {each landing once, the nearest gap, facing along either axis} -body {
    set landings {{Metal3 0 0 0.72 0.2} {Metal4 10 0 10.2 0.72}}
    list [egal::shapes::passed {{Metal3 0.5 1 3 1.2} {Metal3 0.1 -3 0.3 -2}} $landings 8] \
        [egal::shapes::passed {{Metal3 -5 0.1 -4 0.15}} $landings 8] \
        [egal::shapes::passed {{Metal2 0 1 0.72 1.2} {Metal4 1 1 2 2}} $landings 8]
} -result {{1 0.8} {1 4} {0 {}}}

cleanupTests
