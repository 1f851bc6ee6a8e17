#=======================================================================
# clear_twist.tcl    networks that end and start on their common contacts
#=======================================================================

egal::template 20
set egal::network_width 0.70
egal::inverter left 0
egal::network 3 {PC A Y B Y_N A_N PC} {PC bar Y upper Y_N lower}
egal::twist 9 clear
egal::network 12 {VSS A Y_N B Y A_N VSS} {VSS rail Y_N upper Y lower}
egal::inverter right 18
