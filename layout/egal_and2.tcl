#=======================================================================
# egal_and2.tcl    layout of the WCS-QuAL AND/NAND gate
#=======================================================================

egal::template 28
egal::inverter left 0

# D_PC, twist, D_GND; each network is symmetric about its PC or VSS contact
egal::network 3 {Y_N B n2 B_N Y_N | n2 A_N PC A n1 | Y_N B_N n1 B Y} {Y_N lower Y upper n1 down n2 down PC bar}
egal::twist 12
egal::network 14 {Y B m2 B_N Y | m2 A_N VSS A m1 | Y B_N m1 B Y_N} {Y lower Y_N upper m1 down m2 down VSS rail}
egal::inverter right 23

set outputs [egal::lines]
egal::finish $outputs [egal::crossbar {A u1 A_N u2 B u3 B_N u4}]
