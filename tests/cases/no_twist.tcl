#=======================================================================
# no_twist.tcl    output lines that never change sides
#=======================================================================

egal::template 15
egal::inverter left 0
egal::network 3 {Y_N A_N PC A Y} {Y_N lower Y upper PC bar}
egal::lines
