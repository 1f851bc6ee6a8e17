#=======================================================================
# layout.test    geometry of the Magic cell generator
#=======================================================================

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

#-----------------------------------------------------------------------
# Magic commands recorded instead of drawn
#-----------------------------------------------------------------------

foreach command {box paint label port property snap drc} {
    proc $command args {}
}
source [file join $root layout template.tcl]
source [file join $root layout devices.tcl]
source [file join $root layout crossbar.tcl]
source [file join $root layout routes.tcl]
source [file join $root layout finish.tcl]

proc draw {script} {
    egal::reset
    uplevel #0 [list source $script]
    return $egal::drawn
}

proc shapes {layer part} {
    set found {}
    foreach shape $egal::drawn {
        if {[lindex $shape 0] eq $layer && [lindex $shape 5] eq $part} {
            lappend found [lrange $shape 1 4]
        }
    }
    return $found
}

proc rounded {values} {
    lmap value $values {format %.3f $value}
}

proc bar {} {
    foreach box [shapes metal1 template] {
        lassign $box x0 y0 x1 y1
        if {abs($y0 - 1.56) < 1e-6 || abs($y1 - 1.80) < 1e-6} {
            return [rounded $box]
        }
    }
    error "no PC bar drawn"
}

set cells [lsort [glob -tails -directory [file join $root layout] egal_*.tcl]]

#-----------------------------------------------------------------------
# Template
#-----------------------------------------------------------------------

test template-1 {width is a whole number of CoreSite sites} -body {
    egal::reset
    egal::template 12
} -result 5.76

test template-2 {fewest sites and one short of it} -body {
    egal::reset
    list [egal::template 2] [catch {egal::template 1} message] $message
} -result {0.96 1 {cell width must be a whole number of sites, at least 2: 1}}

test template-3 {a fractional site count is refused} -body {
    egal::reset
    list [catch {egal::template 12.5} message] $message
} -result {1 {cell width must be a whole number of sites, at least 2: 12.5}}

test template-4 {sites needed for a span, at and just past a site edge} -body {
    list [egal::sites_for 5.76] [egal::sites_for 5.761] [egal::sites_for 0.48]
} -result {12 13 1}

test template-5 {rails and PC bar where the row template puts them} -body {
    egal::reset
    egal::template 12
    list [rounded [lindex [shapes metal1 template] 0]] \
         [rounded [lindex [shapes metal1 template] 1]] [bar]
} -result {{0.000 -0.220 5.760 0.220} {0.000 3.560 5.760 4.000} {0.140 1.560 5.620 1.800}}

test template-6 {NWell and ties} -body {
    egal::reset
    egal::template 12
    list [rounded [lindex [shapes nwell template] 0]] \
         [rounded [lindex [shapes psd template] 0]] [rounded [lindex [shapes nsd template] 0]]
} -result {{-0.240 1.750 6.000 4.170} {0.000 -0.150 5.760 0.150} {0.000 3.630 5.760 3.930}}

#-----------------------------------------------------------------------
# Clearance to the sides
#-----------------------------------------------------------------------

test sides-1 {Metal1 at the clearance passes} -body {
    egal::reset
    egal::template 4
    egal::rect metal1 0.10 1.0 1.0 1.16
    egal::rect metal1 1.0 2.0 1.82 2.16
    egal::check_sides
} -result {}

test sides-2 {Metal1 just past the clearance on the left fails} -body {
    egal::reset
    egal::template 4
    egal::rect metal1 0.095 1.0 1.0 1.16
    egal::check_sides
} -returnCodes error -result {metal1 0.095 um from the left side, needs 0.10 um}

test sides-3 {Metal1 just past the clearance on the right fails} -body {
    egal::reset
    egal::template 4
    egal::rect metal1 1.0 1.0 1.825 1.16
    egal::check_sides
} -returnCodes error -result {metal1 0.095 um from the right side, needs 0.10 um}

test sides-4 {one bad shape among good ones fails in either order} -body {
    set results {}
    foreach order {{good bad} {bad good}} {
        egal::reset
        egal::template 4
        foreach which $order {
            if {$which eq "good"} {
                egal::rect ndiff 0.12 0.74 1.0 1.04
            } else {
                egal::rect ndiff 0.115 0.74 1.0 1.04
            }
        }
        lappend results [catch egal::check_sides message] $message
    }
    set results
} -result {1 {ndiff 0.115 um from the left side, needs 0.12 um} 1 {ndiff 0.115 um from the left side, needs 0.12 um}}

test sides-5 {Metal2 and poly keep their own clearances} -body {
    egal::reset
    egal::template 4
    egal::rect poly 0.10 1.0 0.23 1.5
    egal::rect metal2 0.12 0.4 1.0 0.6
    set ok [catch egal::check_sides]
    egal::rect metal2 0.115 0.4 1.0 0.6
    list $ok [catch egal::check_sides message] $message
} -result {0 1 {metal2 0.115 um from the left side, needs 0.12 um}}

test sides-6 {template shapes may reach the sides} -body {
    egal::reset
    egal::template 4
    egal::check_sides
} -result {}

#-----------------------------------------------------------------------
# Cell descriptions
#-----------------------------------------------------------------------

test cells-1 {every cell script draws inside its sites with the bar in place} -body {
    set report {}
    foreach cell $cells {
        draw [file join $root layout $cell]
        set width $egal::width
        set sites [expr {round($width / 0.48)}]
        if {abs($sites * 0.48 - $width) > 1e-9} {
            lappend report "$cell width $width"
        }
        lassign [bar] x0 y0 x1 y1
        if {$x0 != 0.140 || abs($width - $x1 - 0.14) > 1e-9 || $y0 != 1.560 || $y1 != 1.800} {
            lappend report "$cell bar [bar]"
        }
    }
    set report
} -result {}

test cells-2 {a strip without its closing node is refused} -body {
    draw [file join $root tests cases garbled_strip.tcl]
} -returnCodes error -result {strip needs node gate node ... node, got 'Y A'}

test cells-3 {a network node without wiring is refused} -body {
    draw [file join $root tests cases unwired_node.tcl]
} -returnCodes error -result {node 'Y_N' has no wiring}

test cells-4 {an input without its complement rail is refused} -body {
    draw [file join $root tests cases half_pair.tcl]
} -returnCodes error -result {input 'A' has no complement rail on a bus}

test cells-6 {output lines without a twist are refused} -body {
    draw [file join $root tests cases no_twist.tcl]
} -returnCodes error -result {the output lines have no twist}

test cells-7 {two nets on one output line are refused} -body {
    draw [file join $root tests cases line_clash.tcl]
} -returnCodes error -result {the upper line of the left region carries Y, not Y_N}

test cells-8 {a right inverter before the twist is refused} -body {
    egal::reset
    egal::template 15
    egal::inverter right 0
} -returnCodes error -result {the right inverter lies in the left region}

test cells-9 {the two rails of a pair run equal lengths beside the PC bar} -body {
    set report {}
    foreach cell $cells {
        draw [file join $root layout $cell]
        foreach box [shapes metal1 cell] {
            lassign $box x0 y0 x1 y1
            if {abs($y0 - 2.005) > 1e-6 || abs($y1 - 2.165) > 1e-6} {
                continue
            }
            if {$x1 <= $egal::twist_x + 0.081} {
                lappend spans(left) [list $x0 $x1]
            } elseif {$x0 >= $egal::twist_x + 0.2} {
                lappend spans(right) [list $x0 $x1]
            }
        }
        foreach side {left right} {
            set low [tcl::mathfunc::min {*}[lmap span $spans($side) {lindex $span 0}]]
            set high [tcl::mathfunc::max {*}[lmap span $spans($side) {lindex $span 1}]]
            set length($side) [expr {$high - $low}]
        }
        array unset spans
        if {abs($length(left) - $length(right)) > 0.005} {
            lappend report [format "%s %.3f %.3f" $cell $length(left) $length(right)]
        }
    }
    set report
} -result {}

# Metal1 extent of each side of the twist on a crossbar track
proc side_lengths {track} {
    set centre [egal::track_y $track]
    foreach box [shapes metal1 cell] {
        lassign $box x0 y0 x1 y1
        if {abs($y0 - $centre + 0.08) > 1e-6 || abs($y1 - $centre - 0.08) > 1e-6} {
            continue
        }
        if {$x1 <= $egal::twist_x + 0.081} {
            lappend spans(left) [list $x0 $x1]
        } elseif {$x0 >= $egal::twist_x - 0.081} {
            lappend spans(right) [list $x0 $x1]
        }
    }
    set lengths {}
    foreach side {left right} {
        if {![info exists spans($side)]} {
            return {}
        }
        set low [tcl::mathfunc::min {*}[lmap span $spans($side) {lindex $span 0}]]
        set high [tcl::mathfunc::max {*}[lmap span $spans($side) {lindex $span 1}]]
        lappend lengths [expr {$high - $low}]
    }
    return $lengths
}

# Listed misses: the crossbar stretches only the high rail and stops it
# short of the inverter's drain pad (datasheet, section 4, Layout). The
# result is the list of misses; a fix changes it.
test cells-12 {listed misses: the rails of a crossbar pair differ in length on a track} -body {
    set report {}
    foreach cell $cells {
        draw [file join $root layout $cell]
        if {[llength $egal::segments]} {
            continue
        }
        foreach track {u1 u2 u3 u4} {
            set lengths [side_lengths $track]
            if {[llength $lengths] == 2 && abs([lindex $lengths 0] - [lindex $lengths 1]) > 0.005} {
                lappend report [format "%s %s %.3f %.3f" [file rootname $cell] $track {*}$lengths]
            }
        }
    }
    set report
} -result {{egal_and2 u2 3.950 3.270} {egal_and2 u3 5.820 5.760} {egal_and2 u4 4.970 4.290} {egal_buf u2 1.680 1.740} {egal_or2 u2 3.440 2.760} {egal_or2 u3 5.820 5.760} {egal_or2 u4 4.970 4.290} {egal_xor2 u3 4.800 4.740}}

test cells-10 {every cell carries a PC access pad at each end} -body {
    set report {}
    foreach cell $cells {
        draw [file join $root layout $cell]
        set pads [llength $egal::pc_pads]
        if {$pads != 2} {
            lappend report "$cell $pads"
        }
    }
    set report
} -result {}

test cells-11 {a pair on tracks that are not neighbours is refused} -body {
    draw [file join $root tests cases split_pair.tcl]
} -returnCodes error -result {inputs 'A' and 'A_N' must sit on neighbouring tracks}

test cells-5 {an unknown device row is refused} -body {
    egal::reset
    egal::template 8
    egal::strip x 0 {Y A Y_N}
} -returnCodes error -result {unknown device row 'x', expected n or p}

#-----------------------------------------------------------------------
# Wider networks and the two-deck input access
#-----------------------------------------------------------------------

# Metal1 length of each net on each level, from the recorded segments
proc track_lengths {} {
    set lengths [dict create]
    foreach segment $egal::segments {
        lassign $segment net y x0 x1
        set key "$net [format %.3f $y]"
        set sum [expr {[dict exists $lengths $key] ? [dict get $lengths $key] : 0.0}]
        dict set lengths $key [expr {$sum + $x1 - $x0}]
    }
    return $lengths
}

test wide-1 {a device narrower than the kit allows is refused} -body {
    egal::reset
    egal::template 8
    egal::strip n 0 {Y A Y_N} 0.29
} -returnCodes error -result {device width 0.29 um is below the kit's 0.30 um}

test wide-2 {a wide strip keeps its contacts on the row's bottom} -body {
    egal::reset
    egal::template 8
    egal::strip n 0 {Y A Y_N} 0.70
    list [rounded [lindex [shapes ndiff cell] 0]] [rounded [lindex [shapes ndc cell] 0]]
} -result {{0.120 0.740 0.930 1.440} {0.190 0.810 0.350 0.970}}

test wide-3 {gates on VSS stand in strips of their own, 0.84 um high, with rail contacts below} -body {
    draw [file join $root layout egal_nand3.tcl]
    set strips {}
    foreach box [shapes ndiff cell] {
        if {abs([lindex $box 1] - 0.60) < 1e-6} {
            lappend strips [rounded $box]
        }
    }
    set contacts {}
    foreach box [shapes pc cell] {
        if {[lindex $box 3] < 0.60} {
            lappend contacts [format %.3f [expr {([lindex $box 0] + [lindex $box 2]) / 2.0}]] \
                [format %.3f [expr {([lindex $box 1] + [lindex $box 3]) / 2.0}]]
        }
    }
    list [llength $strips] [lindex $strips 0] $contacts
} -result {4 {2.670 0.600 3.480 1.440} {2.820 0.380 8.940 0.380 14.040 0.380 20.160 0.380}}

test wide-4 {a gate on VSS between two outputs, beside a lower track or in a wide strip is refused} -body {
    set result {}
    foreach {width spec wiring} {
        0.30 {Y A_N Y_N | Y VSS Y_N} {Y upper Y_N lower}
        0.30 {PC A n1 | Y VSS:0.30 n2 | n1 B n2} {PC bar n1 down n2 up Y upper}
        0.94 {Y VSS n1 A PC A n1} {Y upper n1 down PC bar}
    } {
        egal::reset
        egal::template 16
        set egal::network_width $width
        lappend result [catch {egal::network 1 $spec $wiring} message] $message
    }
    set result
} -result {1 {a gate on VSS needs one contact beside it without a stub to the lower track, between Y and Y_N} 1 {the rail contact of the gate on VSS between Y and n2 lies beside the track of n1} 1 {the diffusion at 0.50 um leaves no room for the contact of a gate on VSS}}

test wide-8 {the row floor and the room for a rail contact, each just met and just missed} -body {
    set result {}
    foreach width {1.04 1.05} {
        egal::reset
        egal::template 8
        lappend result [catch {egal::strip n 0 {Y A Y_N} $width}]
    }
    foreach width {0.84 0.85} {
        egal::reset
        egal::template 12
        set egal::network_width 0.94
        lappend result [catch {egal::network 1 [list PC A n1 | Y_N VSS:$width n1 | n1 B Y] \
            {PC bar Y upper Y_N lower n1 up}}]
    }
    set result
} -result {0 1 0 1}

test wide-7 {a network wider than the row's height reaches below its contacts, to the floor at most} -body {
    egal::reset
    egal::template 8
    egal::strip n 0 {Y A Y_N} 0.94
    list [rounded [lindex [shapes ndiff cell] 0]] [rounded [lindex [shapes ndc cell] 0]] \
        [catch {egal::strip n 4 {Y A Y_N} 1.10} message] $message
} -result {{0.120 0.500 0.930 1.440} {0.190 0.810 0.350 0.970} 1 {nMOS width 1.10 um does not fit between 0.40 and 1.44 um}}

test wide-5 {a clear twist bridges the upper line between vias of its own} -body {
    draw [file join $root tests cases layout clear_twist.tcl]
    list [format %.3f $egal::riser_x] $egal::bridged \
        [rounded $egal::line_vias(left,upper)] [rounded $egal::line_vias(right,lower)]
} -result {5.370 {Y upper} {1.290 2.310 4.805} {5.935 7.410 10.470}}

test wide-6 {a clear twist without an upper line before it is refused} -body {
    egal::reset
    egal::template 12
    egal::twist 3 clear
} -returnCodes error -result {no output contact reaches the upper line before the twist}

test routes-1 {a swap stretches the shorter segment so both rails match on each track} -body {
    egal::reset
    egal::template 40
    egal::swap 21 s1 s2 B_N 7.5 37.5 B 4.5 36.5
    set lengths [track_lengths]
    list [format %.3f [dict get $lengths "B 2.085"]] [format %.3f [dict get $lengths "B_N 2.085"]] \
        [format %.3f [dict get $lengths "B 2.475"]] [format %.3f [dict get $lengths "B_N 2.475"]]
} -result {7.790 7.790 8.640 8.640}

test routes-7 {a swap stretches the other rail when the first is the longer} -body {
    egal::reset
    egal::template 40
    egal::swap 21 s1 s2 B_N 4.5 36.5 B 7.5 37.5
    set lengths [track_lengths]
    list [format %.3f [dict get $lengths "B 2.085"]] [format %.3f [dict get $lengths "B_N 2.085"]] \
        [format %.3f [dict get $lengths "B 2.475"]] [format %.3f [dict get $lengths "B_N 2.475"]]
} -result {8.640 8.640 8.130 8.130}

test routes-8 {a swap stretched to 0.01 um short of the drain pad keeps both rails equal} -body {
    egal::reset
    egal::template 40
    egal::inverter left 0
    egal::swap 21 s1 s2 B_N 3.0 36.5 B 4.5 39.5
    set lengths [track_lengths]
    list [format %.3f [dict get $lengths "B 2.085"]] [format %.3f [dict get $lengths "B_N 2.085"]] \
        [format %.3f [lindex [lsearch -inline -index 0 $egal::segments B_N] 2]]
} -result {9.405 9.405 1.655}

test routes-9 {a swap whose stretch would pass the drain pad is refused} -body {
    egal::reset
    egal::template 40
    egal::inverter left 0
    egal::swap 21 s1 s2 B_N 3.0 36.5 B 4.5 39.9
} -returnCodes error -result {rails B_N and B differ by 0.109 um on one track: the stretch stops short of the inverter}

test routes-2 {a swap over tracks that are not neighbours is refused} -body {
    egal::reset
    egal::template 40
    egal::swap 21 s1 s3 B_N 7.5 37.5 B 4.5 36.5
} -returnCodes error -result {a swap needs neighbouring tracks, got s1 and s3}

test routes-3 {an unknown level is refused} -body {
    egal::reset
    egal::template 40
    egal::track A s5 3.0 4.0
} -returnCodes error -result {unknown input level 's5', expected one of s1 s2 s3 s4 low high top}

test routes-4 {a gate with no track of its net above it is refused} -body {
    draw [file join $root tests cases layout orphan_gate.tcl]
} -returnCodes error -result {gate of 'A_N' at 2.055 um has no track of its net above it}

test routes-5 {a gate under two tracks of its net is refused} -body {
    egal::reset
    egal::template 15
    egal::network 3 {Y_N A_N PC A Y} {Y_N lower Y upper PC bar}
    egal::track A s1 4.0 5.0
    egal::track A s3 4.0 5.0
    egal::track A_N s2 3.0 4.0
    egal::land
} -returnCodes error -result {gate of 'A' at 2.565 um lies on two of its tracks}

test routes-6 {egal_nand3 runs each rail of a pair the same Metal1 length on each track} -body {
    draw [file join $root layout egal_nand3.tcl]
    set lengths [track_lengths]
    set report {}
    foreach level {2.085 2.475 2.865 3.255} {
        foreach input {A B C} {
            set true [expr {[dict exists $lengths "$input $level"] ? [dict get $lengths "$input $level"] : 0}]
            set false [expr {[dict exists $lengths "${input}_N $level"] ? [dict get $lengths "${input}_N $level"] : 0}]
            if {abs($true - $false) > 1e-6} {
                lappend report [format "%s %s %.3f %.3f" $input $level $true $false]
            }
        }
    }
    set report
} -result {}

#-----------------------------------------------------------------------
# Batch run in Magic
#-----------------------------------------------------------------------

test build-1 {a cell without a layout script stops Magic with an error} -body {
    set folder [makeDirectory build_missing]
    set status [catch {exec magic -dnull -noconsole -rcfile $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
        [file join $root layout build.tcl] egal_nocell $folder < /dev/null} output]
    file delete -force $folder
    list $status [regexp {no layout script for cell 'egal_nocell'} $output]
} -result {1 1}

cleanupTests
