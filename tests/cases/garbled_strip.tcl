#=======================================================================
# garbled_strip.tcl    strip with a gate but no closing node
#=======================================================================

egal::template 8
egal::strip n 0 {Y A}
