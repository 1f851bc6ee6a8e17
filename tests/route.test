#=======================================================================
# route.test    counts and verdict of the routed block
#=======================================================================

package require Tcl 8.6
package require tcltest 2
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases route]

source [file join $root block route.tcl]
source [file join $root block pc_wiring.tcl]

# figures of the present routed block, with some replaced
proc figures {args} {
    return [dict merge [dict create nets 108 unrouted 0 wirelength_um 1158.87 \
                            reported_um 1207.27 reported_nets 108 vias 491 \
                            def_vias 491 violations 0] $args]
}

#-----------------------------------------------------------------------
# Violation report
#-----------------------------------------------------------------------

test route-1.1 {empty report has no violation} -body {
    egal::route::violations [file join $cases drc_none.rpt]
} -result 0

test route-1.2 {one violation} -body {
    egal::route::violations [file join $cases drc_one.rpt]
} -result 1

test route-1.3 {two violations} -body {
    egal::route::violations [file join $cases drc_two.rpt]
} -result 2

test route-1.4 {garbled report fails} -body {
    egal::route::violations [file join $cases drc_garbled.rpt]
} -returnCodes error -match glob -result {route: cannot parse line 3*}

test route-1.5 {missing report fails} -body {
    egal::route::violations [file join $cases absent.rpt]
} -returnCodes error -match glob -result {route: * not found}

# The report of a trial with Metal2 block pins and one iteration of
# detailed routing, on this block.
test route-1.6 {report of a failed trial} -body {
    egal::route::violations [file join $cases drc_nine.rpt]
} -result 9

#-----------------------------------------------------------------------
# Decoded wire
#-----------------------------------------------------------------------

# Net a0 of nets.def: 5.88 um on Metal4, 0.42 and 0.48 um on Metal3, and
# three vias; the Metal2 patch adds no length.
test route-2.1 {length and vias of a wire, summed by hand} -body {
    egal::route::tally {
        {0} {4 16800 420} {4 16800 6300}
        {0} {4 16800 5880} {4 16800 6300}
        {0} {4 16320 5880} {4 16800 5880}
        {0} {4 16800 6300} {7}
        {0} {4 16320 5880} {7}
        {0} {4 16320 5880} {7}
        {0} {5 16320 5880} {8}
    }
} -result {6780 3}

test route-2.2 {a new path does not join the previous point} -body {
    egal::route::tally {{0} {4 0 0} {4 0 1000} {0} {4 5000 1000} {4 5000 1500}}
} -result {1500 0}

test route-2.3 {branch from a junction fails} -body {
    egal::route::tally {{0} {4 0 0} {4 0 1000} {1} {4 500 0}}
} -returnCodes error -result {route: wire opcode JUNCTION is not handled}

test route-2.4 {diagonal segment fails} -body {
    egal::route::tally {{0} {4 0 0} {4 100 100}}
} -returnCodes error -match glob -result {*not horizontal or vertical}

test route-2.5 {unknown opcode fails} -body {
    egal::route::tally {{0} {4 0 0} {13}}
} -returnCodes error -result {route: unknown wire opcode '13'}

test route-2.6 {garbled point fails} -body {
    egal::route::tally {{0} {4 0 0} {4 0 x}}
} -returnCodes error -match glob -result {route: point * is not a pair of integers}

#-----------------------------------------------------------------------
# Second counts
#-----------------------------------------------------------------------

test route-3.1 {reported lengths add up} -body {
    lassign [egal::route::report_length [file join $cases wire_length.csv]] total nets
    list [format %.3f $total] $nets
} -result {31.595 2}

test route-3.2 {garbled length line fails} -body {
    egal::route::report_length [file join $cases wire_length_garbled.csv]
} -returnCodes error -match glob -result {route: cannot parse wire length line*}

test route-3.3 {file without the header fails} -body {
    egal::route::report_length [file join $cases drc_one.rpt]
} -returnCodes error -match glob -result {*does not start with the report_wire_length header}

test route-3.4 {vias of the regular nets only} -body {
    egal::route::def_vias [file join $cases nets.def]
} -result 3

test route-3.5 {DEF without nets fails} -body {
    egal::route::def_vias [file join $cases wire_length.csv]
} -returnCodes error -match glob -result {*has no NETS section}

#-----------------------------------------------------------------------
# Verdict
#-----------------------------------------------------------------------

test route-4.1 {clean block} -body {
    egal::route::problems [figures]
} -result {}

test route-4.2 {one violation fails} -body {
    egal::route::problems [figures violations 1]
} -result {{1 violations after detailed routing}}

test route-4.3 {one unrouted net fails} -body {
    egal::route::problems [figures unrouted 1]
} -result {{1 of 108 nets unrouted}}

test route-4.4 {reported length 5 % above the decoded one passes, just over fails} -body {
    list [llength [egal::route::problems [figures reported_um 1216.81]]] \
         [llength [egal::route::problems [figures reported_um 1216.82]]]
} -result {0 1}

test route-4.5 {reported length just under 5 % below fails} -body {
    list [llength [egal::route::problems [figures reported_um 1100.93]]] \
         [llength [egal::route::problems [figures reported_um 1100.92]]]
} -result {0 1}

test route-4.6 {via counts that differ fail, in both orders} -body {
    list [llength [egal::route::problems [figures def_vias 492]]] \
         [llength [egal::route::problems [figures vias 492]]]
} -result {1 1}

test route-4.7 {a net missing from the router's report fails} -body {
    llength [egal::route::problems [figures reported_nets 107]]
} -result 1

test route-4.8 {no wire at all fails} -body {
    egal::route::problems [figures nets 0 reported_nets 0 wirelength_um 0 reported_um 0]
} -result {{no routed wire}}

test route-4.9 {missing figure fails} -body {
    egal::route::problems [dict remove [figures] vias]
} -returnCodes error -result {route: figure vias is missing}

#-----------------------------------------------------------------------
# PC pads as placed
#-----------------------------------------------------------------------

# The right pad of egal_buf (7.20 by 3.78 um) in nm, with the cell's
# bounding box at (10000, 20000). Flipped about x, the pad's centre lands
# 2.10 um above the row's bottom; flipped about y, it moves to the left end.
foreach {number orient result} {
    1 R0   {16725 21430 17015 21930}
    2 MX   {16725 21850 17015 22350}
    3 MY   {10185 21430 10475 21930}
    4 R180 {10185 21850 10475 22350}
} {
    test route-5.$number "right pad of egal_buf placed $orient" -body {
        egal::pc::place_box {6725 1430 7015 1930} $orient 10000 20000 7200 3780
    } -result $result
}

test route-5.5 {unknown orientation fails} -body {
    egal::pc::place_box {6725 1430 7015 1930} R90 10000 20000 7200 3780
} -returnCodes error -result {pc_wiring: orientation R90 is not handled}

#-----------------------------------------------------------------------
# Landings and keep-outs
#-----------------------------------------------------------------------

proc rounded {boxes} {
    lmap box $boxes {
        concat [lindex $box 0] [lmap value [lrange $box 1 end] {format %.3f $value}]
    }
}

# Two pads 1.20 um apart stay apart on both layers: the Metal3 landings
# leave 0.48 um between them, the Metal4 landings 0.99 um.
test route-6.1 {landings of two pads apart} -body {
    rounded [egal::pc::landings {11.20 10.00} 5.46]
} -result {{Metal3 9.640 5.355 10.360 5.565} {Metal3 10.840 5.355 11.560 5.565}\
    {Metal4 9.895 5.100 10.105 5.820} {Metal4 11.095 5.100 11.305 5.820}}

# Pads of abutting cells 0.75 um apart would leave 0.03 um of Metal3
# between the landings, so the two become one.
test route-6.2 {landings of abutting cells joined on Metal3 only} -body {
    rounded [egal::pc::landings {10.00 10.75} 5.46]
} -result {{Metal3 9.640 5.355 11.110 5.565} {Metal4 9.895 5.100 10.105 5.820}\
    {Metal4 10.645 5.100 10.855 5.820}}

# gap 0.42 um is kept, just under it is joined
test route-6.3 {join gap just inside and just past} -body {
    list [llength [egal::pc::landings {10.00 11.14} 0]] \
         [llength [egal::pc::landings {10.00 11.1399} 0]]
} -result {4 3}

test route-6.4 {a line without pads fails} -body {
    egal::pc::landings {} 5.46
} -returnCodes error -result {pc_wiring: no PC pad on the line at 5.46}

test route-6.5 {keep-out of a Metal3 landing covers the next track up and down} -body {
    rounded [list [egal::pc::keepout_box {Metal3 9.64 5.355 10.36 5.565}]]
} -result {{Metal3 9.220 4.935 10.780 5.985}}

test route-6.6 {keep-out of a Metal4 landing covers the next track left and right} -body {
    rounded [list [egal::pc::keepout_box {Metal4 9.895 5.10 10.105 5.82}]]
} -result {{Metal4 9.415 4.680 10.585 6.240}}

test route-6.7 {no keep-out on another layer} -body {
    egal::pc::keepout_box {Metal5 0 0 1 1}
} -returnCodes error -result {pc_wiring: no keep-out for a landing on Metal5}

#-----------------------------------------------------------------------
# Layers of signals and PC shapes
#-----------------------------------------------------------------------

test route-7.1 {signals on Metal1 pins and Metal2 to Metal4 pass} -body {
    egal::route::layer_problems {a {Metal1 Metal2 Metal3} b {Metal4}} {Metal2 Metal4}
} -result {}

test route-7.2 {a signal on Metal5 fails, in either net order} -body {
    list [egal::route::layer_problems {a {Metal4 Metal5} b Metal2} {Metal2 Metal4}] \
         [egal::route::layer_problems {b Metal2 a {Metal4 Metal5}} {Metal2 Metal4}]
} -result {{{signal net a runs on Metal5}} {{signal net a runs on Metal5}}}

test route-7.3 {unknown layer fails} -body {
    egal::route::layer_problems {a {Metal9}} {Metal2 Metal4}
} -returnCodes error -result {route: net a uses unknown layer 'Metal9'}

test route-7.4 {garbled range fails} -body {
    egal::route::layer_problems {a Metal2} {Metal4 Metal2}
} -returnCodes error -result {route: 'Metal4 Metal2' is not a range of routing layers}

test route-7.5 {stripes, straps and landings pass} -body {
    egal::route::pc_problems {{PC0 Metal5 65.3 0.22} {PC0 TopMetal1 1.64 9.9}
        {PC0 Metal3 0.72 0.21} {PC0 Metal4 0.21 0.72}}
} -result {}

test route-7.6 {a Metal3 shape just past the landing limit fails, just inside passes} -body {
    list [egal::route::pc_problems {{PC1 Metal3 2.0 0.21}}] \
         [egal::route::pc_problems {{PC1 Metal3 2.01 0.21}}]
} -result {{} {{PC1 has a 2.01 by 0.21 um shape on Metal3}}}

test route-7.7 {a stripe on Metal3, as the first block had, fails} -body {
    egal::route::pc_problems {{PC2 Metal3 65.28 0.22}}
} -result {{PC2 has a 65.28 by 0.22 um shape on Metal3}}

test route-7.8 {a PC shape on Metal2 fails, and no shapes at all fail} -body {
    list [egal::route::pc_problems {{PC3 Metal2 0.29 0.5}}] [egal::route::pc_problems {}]
} -result {{{PC3 has a shape on Metal2}} {{no PC shapes}}}

test route-7.9 {garbled shape fails} -body {
    egal::route::pc_problems {{PC3 Metal3 0.72}}
} -returnCodes error -result {route: PC shape 'PC3 Metal3 0.72' is not a net, a layer and two sizes}

cleanupTests
