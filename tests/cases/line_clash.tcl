#=======================================================================
# line_clash.tcl    two nets wired to one output line
#=======================================================================

egal::template 15
egal::inverter left 0
egal::network 3 {Y_N A_N PC A Y} {Y_N upper Y upper PC bar}
