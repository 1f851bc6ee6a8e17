* egal_nand3 schematic
*=======================================================================
* egal_nand3.spice    WCS-QuAL NAND3/AND3 gate, hand-written schematic
*=======================================================================
.subckt egal_nand3 Y Y_N A A_N B B_N C C_N PC VDD VSS

* latch
XP1  Y   Y_N PC  VDD sg13_lv_pmos w=1.20u l=0.13u
XP2  Y_N Y   PC  VDD sg13_lv_pmos w=1.20u l=0.13u
XN1  Y   Y_N VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XN2  Y_N Y   VSS VSS sg13_lv_nmos w=0.30u l=0.13u

* D_PC: c = PC, o = Y, o_n = Y_N
XM1  n1  A   PC  VSS sg13_lv_nmos w=0.94u l=0.13u
XM2  n2  A_N PC  VSS sg13_lv_nmos w=0.94u l=0.13u
XM3  n3  B   n1  VSS sg13_lv_nmos w=0.94u l=0.13u
XM4  n4  B_N n1  VSS sg13_lv_nmos w=0.94u l=0.13u
XM5  n4  B   n2  VSS sg13_lv_nmos w=0.94u l=0.13u
XM6  n4  B_N n2  VSS sg13_lv_nmos w=0.94u l=0.13u
XM7  Y_N C   n3  VSS sg13_lv_nmos w=0.94u l=0.13u
XM8  Y   C_N n3  VSS sg13_lv_nmos w=0.94u l=0.13u
XM9  Y   C   n4  VSS sg13_lv_nmos w=0.94u l=0.13u
XM10 Y   C_N n4  VSS sg13_lv_nmos w=0.94u l=0.13u
XM11 Y   C   n5  VSS sg13_lv_nmos w=0.94u l=0.13u
XM12 Y_N C_N n5  VSS sg13_lv_nmos w=0.94u l=0.13u
XM13 Y_N VSS n1  VSS sg13_lv_nmos w=0.84u l=0.13u
XM14 n5  VSS n4  VSS sg13_lv_nmos w=0.84u l=0.13u

* D_GND: c = VSS, o = Y_N, o_n = Y
XM15 m1  A   VSS VSS sg13_lv_nmos w=0.94u l=0.13u
XM16 m2  A_N VSS VSS sg13_lv_nmos w=0.94u l=0.13u
XM17 m3  B   m1  VSS sg13_lv_nmos w=0.94u l=0.13u
XM18 m4  B_N m1  VSS sg13_lv_nmos w=0.94u l=0.13u
XM19 m4  B   m2  VSS sg13_lv_nmos w=0.94u l=0.13u
XM20 m4  B_N m2  VSS sg13_lv_nmos w=0.94u l=0.13u
XM21 Y   C   m3  VSS sg13_lv_nmos w=0.94u l=0.13u
XM22 Y_N C_N m3  VSS sg13_lv_nmos w=0.94u l=0.13u
XM23 Y_N C   m4  VSS sg13_lv_nmos w=0.94u l=0.13u
XM24 Y_N C_N m4  VSS sg13_lv_nmos w=0.94u l=0.13u
XM25 Y_N C   m5  VSS sg13_lv_nmos w=0.94u l=0.13u
XM26 Y   C_N m5  VSS sg13_lv_nmos w=0.94u l=0.13u
XM27 Y   VSS m1  VSS sg13_lv_nmos w=0.84u l=0.13u
XM28 m5  VSS m4  VSS sg13_lv_nmos w=0.84u l=0.13u

.ends
