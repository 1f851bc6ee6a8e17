#=======================================================================
# orphan_gate.tcl    input gate with no track of its net above it
#=======================================================================

egal::template 17
egal::inverter left 0
egal::network 3 {Y_N A_N PC A Y} {Y_N lower Y upper PC bar}
egal::twist 6
egal::network 8 {Y A_N VSS A Y_N} {Y lower Y_N upper VSS rail}
egal::inverter right 13
egal::swap 7 s1 s2 A 3.5 9.5 A_N 4.5 9.5
egal::land
