* egal_or2 schematic
*=======================================================================
* egal_or2.spice    WCS-QuAL OR/NOR gate, hand-written schematic
*=======================================================================
.subckt egal_or2 Y Y_N A A_N B B_N PC VDD VSS

* latch
XP1  Y   Y_N PC  VDD sg13_lv_pmos w=1.20u l=0.13u
XP2  Y_N Y   PC  VDD sg13_lv_pmos w=1.20u l=0.13u
XN1  Y   Y_N VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XN2  Y_N Y   VSS VSS sg13_lv_nmos w=0.30u l=0.13u

* D_PC: c = PC, o = Y, o_n = Y_N
XM1  n1  A_N PC  VSS sg13_lv_nmos w=0.54u l=0.13u
XM2  n2  A   PC  VSS sg13_lv_nmos w=0.54u l=0.13u
XM3  Y   B   n1  VSS sg13_lv_nmos w=0.54u l=0.13u
XM4  Y_N B_N n1  VSS sg13_lv_nmos w=0.54u l=0.13u
XM5  Y   B   n2  VSS sg13_lv_nmos w=0.54u l=0.13u
XM6  Y   B_N n2  VSS sg13_lv_nmos w=0.54u l=0.13u
XM13 Y_N VSS n1  VSS sg13_lv_nmos w=0.50u l=0.13u

* D_GND: c = VSS, o = Y_N, o_n = Y
XM7  m1  A_N VSS VSS sg13_lv_nmos w=0.54u l=0.13u
XM8  m2  A   VSS VSS sg13_lv_nmos w=0.54u l=0.13u
XM9  Y_N B   m1  VSS sg13_lv_nmos w=0.54u l=0.13u
XM10 Y   B_N m1  VSS sg13_lv_nmos w=0.54u l=0.13u
XM11 Y_N B   m2  VSS sg13_lv_nmos w=0.54u l=0.13u
XM12 Y_N B_N m2  VSS sg13_lv_nmos w=0.54u l=0.13u
XM14 Y   VSS m1  VSS sg13_lv_nmos w=0.50u l=0.13u

.ends
