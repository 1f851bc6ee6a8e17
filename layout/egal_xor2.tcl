#=======================================================================
# egal_xor2.tcl    layout of the WCS-QuAL XOR/XNOR gate
#=======================================================================

egal::template 28
set egal::network_width 0.54
egal::inverter left 0

# D_PC, twist, D_GND. Each network is symmetric about its PC or VSS
# contact, and both internal nodes' tracks pass under an o contact.
egal::network 3 {Y_N B n1 B_N Y | n1 A PC A_N n2 | Y B n2 B_N Y_N} {Y_N lower Y upper n1 down n2 down PC bar}
egal::twist 12 split
egal::network 14 {Y B m1 B_N Y_N | m1 A VSS A_N m2 | Y_N B m2 B_N Y} {Y lower Y_N upper m1 down m2 down VSS rail}
egal::inverter right 23

set outputs [egal::lines]
egal::finish $outputs [egal::crossbar {A u1 A_N u2 B u3 B_N u4}]
