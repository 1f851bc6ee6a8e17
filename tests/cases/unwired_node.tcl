#=======================================================================
# unwired_node.tcl    network node left without wiring
#=======================================================================

egal::template 8
egal::network 0 {Y A PC A_N Y_N} {Y upper PC bar}
