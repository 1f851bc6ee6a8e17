#=======================================================================
# half_pair.tcl    input without its complement rail
#=======================================================================

egal::template 12
egal::latch 0
egal::network 5 {Y A PC A Y_N} {Y Y Y_N Y_N PC bar}
egal::network 8 {Y_N A VSS A Y} {Y Y Y_N Y_N VSS rail}
set inputs [egal::crossbar {A u1}]
egal::finish [egal::lines] $inputs
