#=======================================================================
# egal_or2.tcl    layout of the WCS-QuAL OR/NOR gate
#=======================================================================

egal::template 28
egal::inverter left 0

# D_PC, twist, D_GND. Each network is symmetric about its PC or VSS
# contact, and the track of n1, the node with a device to each output,
# passes under one o and one o_n contact.
egal::network 3 {Y_N B_N n1 B Y | n1 A_N PC A n2 | Y B_N n2 B Y} {Y_N lower Y upper {n1} {down wide} n2 down PC bar}
egal::twist 12
egal::network 14 {Y B_N m1 B Y_N | m1 A_N VSS A m2 | Y_N B_N m2 B Y_N} {Y lower Y_N upper {m1} {down wide} m2 down VSS rail}
egal::inverter right 23

set outputs [egal::lines]
egal::finish $outputs [egal::crossbar {A u1 A_N u2 B u3 B_N u4}]
