#=======================================================================
# half_pair.tcl    input without its complement rail
#=======================================================================

egal::template 15
egal::inverter left 0
egal::network 3 {Y_N A PC A Y} {Y_N lower Y upper PC bar}
egal::twist 6
egal::network 8 {Y A VSS A Y_N} {Y lower Y_N upper VSS rail}
egal::inverter right 11
set outputs [egal::lines]
egal::finish $outputs [egal::crossbar {A u1}]
