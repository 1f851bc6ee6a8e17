* egal_nand3 with count-only always-off devices
*=======================================================================
* nand3_counts.spice    nand3 equal in bridging count, not terminal count
*=======================================================================
.subckt egal_nand3 Y Y_N A A_N B B_N C C_N PC VDD VSS

* latch
XP1  Y   Y_N PC  VDD sg13_lv_pmos w=0.30u l=0.13u
XP2  Y_N Y   PC  VDD sg13_lv_pmos w=0.30u l=0.13u
XN1  Y   Y_N VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XN2  Y_N Y   VSS VSS sg13_lv_nmos w=0.30u l=0.13u

* D_PC: c = PC, o = Y, o_n = Y_N
XM1  n1  A   PC  VSS sg13_lv_nmos w=0.50u l=0.13u
XM2  n2  A_N PC  VSS sg13_lv_nmos w=0.50u l=0.13u
XM3  n3  B   n1  VSS sg13_lv_nmos w=0.50u l=0.13u
XM4  n4  B_N n1  VSS sg13_lv_nmos w=0.50u l=0.13u
XM5  n4  B   n2  VSS sg13_lv_nmos w=0.50u l=0.13u
XM6  n4  B_N n2  VSS sg13_lv_nmos w=0.50u l=0.13u
XM7  Y_N C   n3  VSS sg13_lv_nmos w=0.50u l=0.13u
XM8  Y   C_N n3  VSS sg13_lv_nmos w=0.50u l=0.13u
XM9  Y   C   n4  VSS sg13_lv_nmos w=0.50u l=0.13u
XM10 Y   C_N n4  VSS sg13_lv_nmos w=0.50u l=0.13u
XM11 Y_N VSS n1  VSS sg13_lv_nmos w=0.30u l=0.13u
XM12 Y_N VSS n3  VSS sg13_lv_nmos w=0.30u l=0.13u

* D_GND: c = VSS, o = Y_N, o_n = Y
XM15 m1  A   VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XM16 m2  A_N VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XM17 m3  B   m1  VSS sg13_lv_nmos w=0.50u l=0.13u
XM18 m4  B_N m1  VSS sg13_lv_nmos w=0.50u l=0.13u
XM19 m4  B   m2  VSS sg13_lv_nmos w=0.50u l=0.13u
XM20 m4  B_N m2  VSS sg13_lv_nmos w=0.50u l=0.13u
XM21 Y   C   m3  VSS sg13_lv_nmos w=0.50u l=0.13u
XM22 Y_N C_N m3  VSS sg13_lv_nmos w=0.50u l=0.13u
XM23 Y_N C   m4  VSS sg13_lv_nmos w=0.50u l=0.13u
XM24 Y_N C_N m4  VSS sg13_lv_nmos w=0.50u l=0.13u
XM25 Y   VSS m1  VSS sg13_lv_nmos w=0.30u l=0.13u
XM26 Y   VSS m3  VSS sg13_lv_nmos w=0.30u l=0.13u

.ends

