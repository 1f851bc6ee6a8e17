#=======================================================================
# egal_nand3.tcl    layout of the WCS-QuAL NAND3/AND3 gate
#=======================================================================

egal::template 51
set egal::network_width 0.94
egal::inverter left 0

# D_PC, twist, D_GND. Each copy starts and ends on its common contact, so
# the twist takes three slots. The gates on VSS stand in strips of their
# own, 0.84 um high, so that their contacts to the rail fit below them,
# beside no track of the lower level.
egal::network 3 {PC A n1 | Y_N VSS:0.84 n1 | n3 B n1 B_N n4 C Y C_N n3 C Y_N C_N n5 C Y C_N n4 | n5 VSS:0.84 n4 | n2 B n4 B_N n2 A_N PC} \
    {PC bar Y upper Y_N lower n1 up n4 up n3 down n5 down n2 down}
egal::twist 22 clear
egal::network 25 {VSS A m1 | Y VSS:0.84 m1 | m3 B m1 B_N m4 C Y_N C_N m3 C Y C_N m5 C Y_N C_N m4 | m5 VSS:0.84 m4 | m2 B m4 B_N m2 A_N VSS} \
    {VSS rail Y_N upper Y lower m1 up m4 up m3 down m5 down m2 down}
egal::inverter right 44
set outputs [egal::lines]

#-----------------------------------------------------------------------
# Inputs
#-----------------------------------------------------------------------

# B pair on s1 and s2
set b [egal::swap 23 s1 s2 B_N 8.5 41.5 B 7.5 40.5]

# A pair on Metal3 over each copy. Magic couples a Metal2 bus this long
# to the output lines below, and unequally to Y and Y_N.
egal::track A s4 3.0 3.5
egal::stack 3.5 s4 top
set a_pin [egal::bus top 3.5 19.5 metal3]
egal::stack 19.5 s4 top
set a [egal::swap 23 s3 s4 A_N 20.5 26.5 A 19.5 25.5]
egal::stack 26.5 s4 top
set a_n_pin [egal::bus top 26.5 42.5 metal3]
egal::stack 42.5 s4 top
egal::track A_N s4 42.5 43.0

# C: upper tracks in each copy and two Metal2 buses over the twist. The
# lower bus couples to the output line below and shields the other, so
# the pair crosses three times, on Metal3 jumpers taken in turn, and each
# rail lies below its partner for the same length beside Y and Y_N.
set c_pin [egal::track C s3 9.5 16.0]
egal::upvia 16.0 s3
egal::bus high 16.0 18.5
egal::jumper 18.5 high 20.5 low
egal::bus low 20.5 23.0
egal::jog 23.0 low high
egal::bus high 23.0 25.5
egal::jumper 25.5 high 27.5 low
egal::bus low 27.5 31.0
egal::jog 31.0 low s4
egal::upvia 31.0 s4
egal::track C s4 31.0 35.5

egal::track C_N s4 10.5 15.0
egal::upvia 15.0 s4
egal::jog 15.0 s4 low
egal::bus low 15.0 19.5
egal::jog 19.5 low high
egal::bus high 19.5 22.0
egal::jumper 22.0 high 24.0 low
egal::bus low 24.0 26.5
egal::jog 26.5 low high
egal::bus high 26.5 30.0
egal::upvia 30.0 s3
set c_n_pin [egal::track C_N s3 30.0 36.5]

egal::land

# pins
set inputs [concat \
    [egal::pin A metal3 $a_pin] [egal::pin A_N metal3 $a_n_pin] \
    [egal::pin B metal1 [lindex $b 5]] [egal::pin B_N metal1 [lindex $b 3]] \
    [egal::pin C metal1 $c_pin] [egal::pin C_N metal1 $c_n_pin]]
egal::finish $outputs $inputs
