#=======================================================================
# split_pair.tcl    dual-rail pair on tracks that are not neighbours
#=======================================================================

egal::template 15
egal::inverter left 0
egal::network 3 {Y_N A_N PC A Y} {Y_N lower Y upper PC bar}
egal::twist 6
egal::network 8 {Y A_N VSS A Y_N} {Y lower Y_N upper VSS rail}
egal::inverter right 11
egal::crossbar {A u1 A_N u3}
