#=======================================================================
# template.tcl    row template for egal cells
#=======================================================================

namespace eval egal {

    #-------------------------------------------------------------------
    # Row
    #-------------------------------------------------------------------

    variable row_height    3.78
    variable site_width    0.48
    variable rail_half     0.22
    variable tie_half      0.15
    variable tie_pitch     0.48
    variable tie_first     0.24
    variable nwell_bottom  1.75
    variable nwell_top     4.17
    variable nwell_over    0.24

    #-------------------------------------------------------------------
    # Power-clock bar
    #-------------------------------------------------------------------

    variable pc_track_y    1.68
    variable pc_bar_width  0.24
    variable pc_bar_inset  0.14

    #-------------------------------------------------------------------
    # Device rows and routing tracks (centre lines)
    #-------------------------------------------------------------------

    variable nrow_bottom   0.74
    variable nrow_top      1.44
    variable nrow_floor    0.40
    variable prow_bottom   2.06
    variable track_down    0.52
    variable track_up      1.30
    variable track_u1      2.085
    variable track_u2      2.475
    variable track_u3      2.865
    variable track_u4      3.255
    variable line_lower    0.50
    variable line_upper    1.32
    variable via_row_n     0.91

    #-------------------------------------------------------------------
    # Clearance to the cell sides
    #-------------------------------------------------------------------

    variable side_metal1   0.10
    variable side_metal2   0.12
    variable side_activ    0.12
    variable side_poly     0.10

    variable width 0

    # every rectangle drawn, as {layer x0 y0 x1 y1 part}
    variable drawn {}
    variable part cell
}

#-----------------------------------------------------------------------
# Drawing helpers
#-----------------------------------------------------------------------

proc egal::um {value} {
    return [format %.3fum $value]
}

proc egal::rect {layer x0 y0 x1 y1} {
    variable drawn
    variable part
    if {$x1 <= $x0 || $y1 <= $y0} {
        error "empty $layer rectangle $x0 $y0 $x1 $y1"
    }
    lappend drawn [list $layer $x0 $y0 $x1 $y1 $part]
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

proc egal::label_port {name layer x0 y0 x1 y1 index class use} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    label $name c $layer
    port make $index
    port class $class
    port use $use
}

#-----------------------------------------------------------------------
# Template
#-----------------------------------------------------------------------

proc egal::sites_for {span} {
    variable site_width
    return [expr {int(ceil($span / $site_width - 1e-6))}]
}

proc egal::template {sites} {
    variable part
    variable width
    variable site_width
    variable row_height
    variable rail_half
    variable tie_half
    variable tie_pitch
    variable tie_first
    variable nwell_bottom
    variable nwell_top
    variable nwell_over
    variable pc_track_y
    variable pc_bar_width
    variable pc_bar_inset

    if {![string is integer -strict $sites] || $sites < 2} {
        error "cell width must be a whole number of sites, at least 2: $sites"
    }
    set width [expr {$sites * $site_width}]
    set part template

    # rails
    rect metal1 0 [expr {-$rail_half}] $width $rail_half
    rect metal1 0 [expr {$row_height - $rail_half}] $width [expr {$row_height + $rail_half}]

    # substrate and well ties
    rect psd 0 [expr {-$tie_half}] $width $tie_half
    rect nwell [expr {-$nwell_over}] $nwell_bottom [expr {$width + $nwell_over}] $nwell_top
    rect nsd 0 [expr {$row_height - $tie_half}] $width [expr {$row_height + $tie_half}]
    for {set x $tie_first} {$x + 0.08 <= $width - 0.08} {set x [expr {$x + $tie_pitch}]} {
        rect psc [expr {$x - 0.08}] -0.08 [expr {$x + 0.08}] 0.08
        rect nsc [expr {$x - 0.08}] [expr {$row_height - 0.08}] [expr {$x + 0.08}] [expr {$row_height + 0.08}]
    }

    # power-clock bar
    set half [expr {$pc_bar_width / 2.0}]
    rect metal1 $pc_bar_inset [expr {$pc_track_y - $half}] [expr {$width - $pc_bar_inset}] [expr {$pc_track_y + $half}]

    # abutment box
    box values 0 0 [um $width] [um $row_height]
    property FIXED_BBOX [box values]
    set part cell
    return $width
}

#-----------------------------------------------------------------------
# Clearance of the cell's own shapes to its sides
#-----------------------------------------------------------------------

proc egal::side_clearance {layer} {
    variable side_metal1
    variable side_metal2
    variable side_activ
    variable side_poly
    switch -- $layer {
        metal1 {return $side_metal1}
        metal2 - via1 - metal3 - via2 {return $side_metal2}
        ndiff - pdiff - nmos - pmos - ndc - pdc {return $side_activ}
        poly - pc {return $side_poly}
        default {error "no side clearance for layer '$layer'"}
    }
}

proc egal::check_sides {} {
    variable drawn
    variable width
    if {$width <= 0} {
        error "no template drawn"
    }
    foreach shape $drawn {
        lassign $shape layer x0 y0 x1 y1 part
        if {$part ne "cell"} {
            continue
        }
        set need [side_clearance $layer]
        set left [expr {$x0}]
        set right [expr {$width - $x1}]
        foreach {side gap} [list left $left right $right] {
            if {$gap < $need - 1e-6} {
                error [format "%s %.3f um from the %s side, needs %.2f um" $layer $gap $side $need]
            }
        }
    }
}

proc egal::template_ports {first} {
    variable width
    variable row_height
    variable rail_half
    variable pc_track_y
    variable pc_bar_width
    variable pc_bar_inset

    set half [expr {$pc_bar_width / 2.0}]
    label_port PC metal1 $pc_bar_inset [expr {$pc_track_y - $half}] [expr {$width - $pc_bar_inset}] [expr {$pc_track_y + $half}] $first input clock
    label_port VDD metal1 0 [expr {$row_height - $rail_half}] $width [expr {$row_height + $rail_half}] [expr {$first + 1}] inout power
    label_port VSS metal1 0 [expr {-$rail_half}] $width $rail_half [expr {$first + 2}] inout ground
}
