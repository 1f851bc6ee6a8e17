#=======================================================================
# egal_and2.tcl    layout of the WCS-QuAL AND/NAND gate
#=======================================================================

egal::template 23
egal::latch 0

# D_PC and D_GND, two strips each
egal::network 5 {Y B n1 A PC A_N n2 B Y_N B_N n2 | Y_N B_N n1} {n1 down n2 up PC bar Y Y Y_N Y_N}
egal::network 13 {Y_N B m1 A VSS A_N m2 B Y B_N m2 | Y B_N m1} {m1 up m2 down VSS rail Y Y Y_N Y_N}

set inputs [egal::crossbar {A u1 A_N u2 B u3 B_N u4}]
egal::finish [egal::lines] $inputs
