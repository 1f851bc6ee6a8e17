#=======================================================================
# def.test    DEF shapes and power-clock crossings
#=======================================================================

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases def]
source [file join $root char def.tcl]

proc near {value expected {tolerance 1e-9}} {
    expr {abs($value - $expected) <= $tolerance * max(1.0, abs($expected))}
}

# rectangles with their corners to the nm
proc boxes {rectangles} {
    lmap box $rectangles {
        lassign $box layer x1 y1 x2 y2
        list $layer {*}[lmap value [list $x1 $y1 $x2 $y2] {format %.3f $value}]
    }
}

proc design {} {
    global cases
    egal::def::read_def [file join $cases small.def] [egal::def::layer_widths [file join $cases tech.lef]]
}

#-----------------------------------------------------------------------
# Technology
#-----------------------------------------------------------------------

# WIDTH rows of a spacing table and the cut layer's WIDTH are left out
test widths-1 {default widths of the routing layers} -body {
    egal::def::layer_widths [file join $cases tech.lef]
} -result {Metal1 0.16 Metal2 0.20 Metal3 0.20 Metal4 0.20 Metal5 0.20}

test widths-2 {a missing technology LEF fails} -body {
    egal::def::layer_widths [file join $cases no_such.lef]
} -returnCodes error -match glob -result {*no_such.lef: no such technology LEF}

test widths-3 {a routing layer without WIDTH fails} -body {
    set path [makeFile "LAYER Metal2\n  TYPE ROUTING ;\n  PITCH 0.48 ;\nEND Metal2\n" no_width.lef]
    egal::def::layer_widths $path
} -returnCodes error -match glob -result {*no_width.lef line 4: routing layer Metal2 has no WIDTH}

test halo-1 {Magic's coupling halo} -body {
    egal::def::sidehalo [file join $cases extract.tech]
} -result 8

test halo-2 {extraction rules without a sidehalo line fail} -body {
    egal::def::sidehalo [file join $cases no_sidehalo.tech]
} -returnCodes error -match glob -result {*no_sidehalo.tech: no sidehalo line}

test halo-3 {a sidehalo in other units than microns fails} -body {
    set path [makeFile "extract\n style ngspice\n units lambda\n sidehalo 8\nend\n" lambda.tech]
    egal::def::sidehalo $path
} -returnCodes error -match glob -result {*lambda.tech line 4: sidehalo is in units 'lambda', not microns}

test halo-4 {missing extraction rules fail} -body {
    egal::def::sidehalo [file join $cases no_such.tech]
} -returnCodes error -match glob -result {*no_such.tech: no such Magic technology file}

#-----------------------------------------------------------------------
# Shapes
#-----------------------------------------------------------------------

# special paths end on their points; PC0's vias are left out; PC1's
# + RECT is taken as it is
test special-1 {special-net shapes of named nets} -body {
    set design [design]
    list [boxes [egal::def::special_shapes $design PC0]] [boxes [egal::def::special_shapes $design PC1]]
} -result {{{Metal5 0.000 9.800 30.000 10.200} {Metal3 5.000 19.900 5.720 20.100}}\
    {{Metal4 19.900 30.000 20.100 30.720} {Metal4 24.900 0.000 25.100 5.000} {Metal5 26.000 40.000 28.000 40.400}}}

test special-2 {a special net not in the DEF fails} -body {
    egal::def::special_shapes [design] {PC0 PC3}
} -returnCodes error -result {special net PC3 is not in the DEF}

# regular paths of 0.2 um run 0.1 um past each end, unless the point
# gives its own extension (0 for a and q_n); RECT is round its point;
# nothing is drawn up to a VIRTUAL point; vias are left out
test nets-1 {regular segments in microns} -body {
    set design [design]
    lmap net {p q_n a_n} {boxes [egal::def::net_shapes $design $net]}
} -result {{{Metal2 1.900 7.900 2.100 12.100} {Metal3 3.900 11.701 6.100 11.901} {Metal2 1.900 12.000 2.100 12.300}}\
    {{Metal4 11.700 29.000 11.900 31.100}}\
    {{Metal4 1.400 0.000 1.600 9.100} {Metal2 1.400 8.900 1.600 9.500} {Metal2 1.700 9.300 1.900 9.700}}}

test nets-2 {a net without wire is read, but has no shapes to give} -body {
    set design [design]
    list [dict get $design nets z] [catch {egal::def::net_shapes $design z} message] $message
} -result {{} 1 {net z has no routed wire in the DEF}}

test nets-3 {a net not in the DEF fails} -body {
    egal::def::net_shapes [design] r
} -returnCodes error -result {net r is not in the DEF's NETS section}

test nets-4 {the units of the DEF} -body {
    dict get [design] units
} -result 1000

#-----------------------------------------------------------------------
# Files that must fail
#-----------------------------------------------------------------------

test input-1 {a missing DEF fails} -body {
    egal::def::read_def [file join $cases no_such.def] {Metal2 0.2}
} -returnCodes error -match glob -result {*no_such.def: no such DEF}

test input-2 {a DEF without its SPECIALNETS section fails} -body {
    egal::def::read_def [file join $cases no_specialnets.def] {Metal2 0.2}
} -returnCodes error -match glob -result {*no_specialnets.def line 35: the file ends without a SPECIALNETS section}

test input-3 {a DEF without its NETS section fails} -body {
    egal::def::read_def [file join $cases no_nets.def] {Metal2 0.2}
} -returnCodes error -match glob -result {*no_nets.def line 25: the file ends without a NETS section}

test input-4 {a garbled line fails, naming its line} -body {
    egal::def::read_def [file join $cases garbled.def] [egal::def::layer_widths [file join $cases tech.lef]]
} -returnCodes error -match glob -result {*garbled.def line 36: extension '(' of a point is not a non-negative integer}

proc changed {from to} {
    global cases
    set handle [open [file join $cases small.def]]
    set text [read $handle]
    close $handle
    set index [string first $from $text]
    if {$index < 0} {
        error "no '$from' in small.def"
    }
    makeFile [string replace $text $index [expr {$index + [string length $from] - 1}] $to] changed.def
}

proc read_changed {from to} {
    global cases
    egal::def::read_def [changed $from $to] [egal::def::layer_widths [file join $cases tech.lef]]
}

test input-5 {a section count that does not match its statements fails} -body {
    read_changed "NETS 9 ;" "NETS 10 ;"
} -returnCodes error -match glob -result {*changed.def line 29: NETS says 10 nets, the section holds 9}

test input-6 {an unknown keyword fails} -body {
    read_changed "+ USE SIGNAL\n      + ROUTED Metal4 ( 28000" "+ USE SIGNAL + FLAVOUR SOUR\n      + ROUTED Metal4 ( 28000"
} -returnCodes error -match glob -result {*changed.def line 46: unknown keyword '+ FLAVOUR' in a net statement}

test input-7 {a non-default rule fails, its widths not being read} -body {
    read_changed "( x_two Y_N ) + USE SIGNAL" "( x_two Y_N ) + USE SIGNAL + NONDEFAULTRULE wide"
} -returnCodes error -match glob -result {*line 49: + NONDEFAULTRULE is not handled*}

test input-8 {a diagonal segment fails} -body {
    read_changed "( 11800 29000 0 ) ( * 31000 )" "( 11800 29000 0 ) ( 12000 31000 )"
} -returnCodes error -match glob -result {*line 50: path segment (11800 29000) to (12000 31000) is neither horizontal nor vertical}

test input-9 {a path going on past a via fails} -body {
    read_changed "NEW Metal3 ( 1000 11000 ) Via3_XY ;" "NEW Metal3 ( 1000 11000 ) Via3_XY ( * 12000 ) ;"
} -returnCodes error -match glob -result {*line 34: a path going on past a via is not handled}

test input-10 {a layer without a width fails} -body {
    read_changed "NEW Metal2 ( 3000 12000 ) ( * 14000 )" "NEW Metal9 ( 3000 12000 ) ( * 14000 )"
} -returnCodes error -match glob -result {*line 45: layer Metal9 has no width in the technology LEF}

test input-11 {a statement cut short by the end of its section fails} -body {
    read_changed "    - z ( PIN z ) ( x_cap Y ) + USE SIGNAL ;" "    - z ( PIN z ) ( x_cap Y ) + USE SIGNAL"
} -returnCodes error -match glob -result {*line 51: the section ends inside a statement}

#-----------------------------------------------------------------------
# Stripes, landings, crossings and passes
#-----------------------------------------------------------------------

test stripes-1 {stripes and landings of the fixture's power-clocks} -body {
    set shapes [egal::def::special_shapes [design] {PC0 PC1}]
    list [boxes [egal::def::stripes $shapes]] [boxes [egal::def::landings $shapes]]
} -result {{{Metal5 0.000 9.800 30.000 10.200} {Metal4 24.900 0.000 25.100 5.000} {Metal5 26.000 40.000 28.000 40.400}}\
    {{Metal3 5.000 19.900 5.720 20.100} {Metal4 19.900 30.000 20.100 30.720}}}

# 2 um is a landing, 2.001 a stripe; Metal5 is a stripe however short;
# TopMetal1 and Metal2 are neither
test stripes-2 {just inside and just past 2 um, and the layers} -body {
    set shapes {{Metal3 0 0 2.0 0.2} {Metal4 0 0 0.2 2.001} {Metal5 0 0 0.5 0.2}
        {TopMetal1 0 0 1.64 40} {Metal2 0 0 0.2 0.7}}
    list [egal::def::stripes $shapes] [egal::def::landings $shapes]
} -result {{{Metal4 0 0 0.2 2.001} {Metal5 0 0 0.5 0.2}} {{Metal3 0 0 2.0 0.2}}}

# p: Metal2 over PC0's Metal5 stripe; q: Metal3 under PC1's Metal4
# strap; a: Metal4 over the stripe; the others cross nothing
test crossings-1 {crossings of the fixture's rails} -body {
    set design [design]
    set stripes [egal::def::stripes [egal::def::special_shapes $design {PC0 PC1}]]
    lmap net {p p_n q q_n a a_n} {egal::def::crossings [egal::def::net_shapes $design $net] $stripes}
} -result {1 0 1 0 1 0}

# one segment over two stripes is two crossings; a segment on the
# stripe's own layer, or touching it only along an edge, is none
test crossings-2 {one a segment and stripe, another layer only, overlap of some area} -body {
    set stripes {{Metal5 0 1 10 1.4} {Metal5 0 3 10 3.4} {Metal3 0 6 10 6.2}}
    list [egal::def::crossings {{Metal4 2 0 2.2 4}} $stripes] \
        [egal::def::crossings {{Metal3 2 5 2.2 7}} $stripes] \
        [egal::def::crossings {{Metal4 2 1.4 2.2 3}} $stripes]
} -result {2 0 0}

proc passes {net} {
    set design [design]
    set landings [egal::def::landings [egal::def::special_shapes $design {PC0 PC1}]]
    lassign [egal::def::passed [egal::def::net_shapes $design $net] $landings 8] count nearest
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
    list [egal::def::passed {{Metal3 0.5 1 3 1.2} {Metal3 0.1 -3 0.3 -2}} $landings 8] \
        [egal::def::passed {{Metal3 -5 0.1 -4 0.15}} $landings 8] \
        [egal::def::passed {{Metal2 0 1 0.72 1.2} {Metal4 1 1 2 2}} $landings 8]
} -result {{1 0.8} {1 4} {0 {}}}

cleanupTests
