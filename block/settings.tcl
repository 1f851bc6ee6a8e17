#=======================================================================
# settings.tcl    floorplan, placement and wiring of the block
#=======================================================================

#-----------------------------------------------------------------------
# Floorplan
#-----------------------------------------------------------------------

# Sizes in um. The bottom margin is a multiple of the 0.42 um pitch of
# the horizontal layers, so every row's PC line lies on a track, and the
# side margin a multiple of the 0.48 um site, so the cells stand on the
# vertical tracks.
set margin   5.28
set bottom   3.78
set site     0.48
set height   3.78
set sites    136
set rowcount 9
set column   3.84
set slice    64

#-----------------------------------------------------------------------
# Placement
#-----------------------------------------------------------------------

# Cells of one bit-slice, row by row from the bottom, each with its
# offset in sites from the left of the slice's column. Slice j replaces
# % by j, and slice 1 stands one column to the right of slice 0. Rows 0
# to 2 carry phase 0, rows 2k+1 and 2k+2 phase k, and the top row the
# capture. A name with the suffix :mirror is placed as the mirror image
# of its row's orientation, so that the capture inverters of a pair face
# each other and the nand3's outputs, drawn in its left half, stand
# under the buffers of k.
set placement {
    {x_k%_e:mirror 13}
    {x_p%      0  x_g%      32}
    {x_s_in%_d 0  x_c_in%_d 32}
    {x_hs%     2  x_t%      34}
    {x_c_h%_e  0  x_k%      42}
    {x_c_h%_d  0  x_s%_e    18  x_k%_d  46}
    {x_u%     16}
    {x_c_h%    0  x_s%      17  x_c_f%  32}
    {x_c_h%_set  0  x_c_h%_reset:mirror  3  x_c_h%_q  6  x_c_h%_q_n 10
     x_s%_set   17  x_s%_reset:mirror   20  x_s%_q   23  x_s%_q_n   27
     x_c_f%_set 40  x_c_f%_reset:mirror 43  x_c_f%_q 46  x_c_f%_q_n 50}
}

#-----------------------------------------------------------------------
# Power-clocks
#-----------------------------------------------------------------------

# TopMetal1 strap of each phase: its centre from the die's left edge
# (negative from the right edge) and the die edge of its pin. Each side
# margin holds two straps at the layer's 1.64 um width and space, the
# outer one for the phase whose rows lie farther from its pin edge, so no
# stripe passes under a strap of another phase.
set straps {
    PC0 { 4.34 bottom}
    PC1 { 1.06 bottom}
    PC2 {-1.06 top}
    PC3 {-4.34 top}
}

#-----------------------------------------------------------------------
# Routing
#-----------------------------------------------------------------------

set signal_layers Metal2-Metal4
set threads       2
