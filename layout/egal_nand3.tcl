#=======================================================================
# egal_nand3.tcl    layout of the WCS-QuAL NAND3/AND3 gate
#=======================================================================

egal::template 46
set egal::network_width 0.70
set egal::off_gates runner
egal::inverter left 0

# D_PC, twist, D_GND. Each copy starts and ends on its common contact, so
# the twist takes three slots, and n4, the node that every A = 0 path
# and the A = 1, B = 0 path share, runs under the middle strip.
egal::network 3 {PC A n1 B n3 | Y_N VSS:0.65 n1 B_N n4 C Y C_N n3 C Y_N C_N n5 C Y C_N n4 | n5 VSS:0.65 n2 B n4 B_N n2 A_N PC} \
    {PC bar Y upper Y_N lower n1 down n4 down n3 up n5 up n2 up}
egal::twist 20 clear
egal::network 23 {VSS A m1 B m3 | Y VSS:0.65 m1 B_N m4 C Y_N C_N m3 C Y C_N m5 C Y_N C_N m4 | m5 VSS:0.65 m2 B m4 B_N m2 A_N VSS} \
    {VSS rail Y_N upper Y lower m1 down m4 down m3 up m5 up m2 up}
egal::inverter right 40
egal::runner [list [egal::slot_x 21]]
set outputs [egal::lines]

#-----------------------------------------------------------------------
# Inputs
#-----------------------------------------------------------------------

# B pair on s1 and s2
set b [egal::swap 21 s1 s2 B_N 7.5 37.5 B 4.5 36.5]

# A pair on Metal3 over each copy. Magic couples a Metal2 bus this long
# to the output lines below, and unequally to Y and Y_N.
egal::track A s4 3.0 3.5
egal::stack 3.5 s4 top
set a_pin [egal::bus top 3.5 17.5 metal3]
egal::stack 17.5 s4 top
set a [egal::swap 21 s3 s4 A_N 18.5 24.5 A 17.5 23.5]
egal::stack 24.5 s4 top
set a_n_pin [egal::bus top 24.5 38.5 metal3]
egal::stack 38.5 s4 top
egal::track A_N s4 38.5 39.0

# C: upper tracks in each copy and two Metal2 buses over the twist. The
# lower bus couples to the output line below and shields the other, so
# the pair crosses three times, on Metal3 jumpers taken in turn, and each
# rail lies below its partner for the same length beside Y and Y_N.
set c_pin [egal::track C s3 8.5 15.0]
egal::upvia 15.0 s3
egal::bus high 15.0 16.5
egal::jumper 16.5 high 18.5 low
egal::bus low 18.5 21.0
egal::jog 21.0 low high
egal::bus high 21.0 23.5
egal::jumper 23.5 high 25.5 low
egal::bus low 25.5 28.0
egal::jog 28.0 low s4
egal::upvia 28.0 s4
egal::track C s4 28.0 32.5

egal::track C_N s4 9.5 14.0
egal::upvia 14.0 s4
egal::jog 14.0 s4 low
egal::bus low 14.0 17.5
egal::jog 17.5 low high
egal::bus high 17.5 20.0
egal::jumper 20.0 high 22.0 low
egal::bus low 22.0 24.5
egal::jog 24.5 low high
egal::bus high 24.5 27.0
egal::upvia 27.0 s3
set c_n_pin [egal::track C_N s3 27.0 33.5]

egal::land

# pins
set inputs [concat \
    [egal::pin A metal3 $a_pin] [egal::pin A_N metal3 $a_n_pin] \
    [egal::pin B metal1 [lindex $b 5]] [egal::pin B_N metal1 [lindex $b 3]] \
    [egal::pin C metal1 $c_pin] [egal::pin C_N metal1 $c_n_pin]]
egal::finish $outputs $inputs
