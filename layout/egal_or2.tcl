#=======================================================================
# egal_or2.tcl    layout of the WCS-QuAL OR/NOR gate
#=======================================================================

egal::template 32
set egal::network_width 0.54
egal::inverter left 0

# D_PC, twist, D_GND, each with its always-off device at the far end.
# The track of n1, the node with a device to each output, passes under
# one o and one o_n contact.
egal::network 3 {Y B n2 B_N Y | n2 A PC A_N n1 | Y B n1 B_N Y_N | n1 VSS:0.50 Y_N} {Y_N lower Y upper n1 down n2 down PC bar}
egal::twist 14
egal::network 16 {Y_N B m2 B_N Y_N | m2 A VSS A_N m1 | Y_N B m1 B_N Y | m1 VSS:0.50 Y} {Y lower Y_N upper m1 down m2 down VSS rail}
egal::inverter right 27

set outputs [egal::lines]
egal::finish $outputs [egal::crossbar {A u1 A_N u2 B u3 B_N u4}]
