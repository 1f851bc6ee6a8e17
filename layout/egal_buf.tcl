#=======================================================================
# egal_buf.tcl    layout of the WCS-QuAL buffer
#=======================================================================

egal::template 12
egal::latch 0

# D_PC and D_GND
egal::network 5 {Y A PC A_N Y_N} {Y Y Y_N Y_N PC bar}
egal::network 8 {Y_N A VSS A_N Y} {Y Y Y_N Y_N VSS rail}

# join neighbouring pads of one net, Y and Y_N alike
egal::hbar metal1 $egal::via_row_n 0.13 [egal::slot_x 4] [egal::slot_x 5]
egal::hbar metal1 $egal::via_row_n 0.13 [egal::slot_x 7] [egal::slot_x 8]

set inputs [egal::crossbar {A u1 A_N u2}]
egal::finish [egal::lines] $inputs
