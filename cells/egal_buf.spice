* egal_buf schematic
*=======================================================================
* egal_buf.spice    WCS-QuAL buffer, hand-written schematic
*=======================================================================
.subckt egal_buf Y Y_N A A_N PC VDD VSS

* latch
XP1 Y   Y_N PC  VDD sg13_lv_pmos w=1.20u l=0.13u
XP2 Y_N Y   PC  VDD sg13_lv_pmos w=1.20u l=0.13u
XN1 Y   Y_N VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XN2 Y_N Y   VSS VSS sg13_lv_nmos w=0.30u l=0.13u

* D_PC
XM1 Y   A   PC  VSS sg13_lv_nmos w=0.30u l=0.13u
XM2 Y_N A_N PC  VSS sg13_lv_nmos w=0.30u l=0.13u

* D_GND
XM3 Y_N A   VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XM4 Y   A_N VSS VSS sg13_lv_nmos w=0.30u l=0.13u

.ends
