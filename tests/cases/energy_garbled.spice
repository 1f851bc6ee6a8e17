* energy_garbled
*=======================================================================
* energy_garbled.spice    egal_buf with a device line ngspice refuses
*=======================================================================
.subckt egal_buf Y Y_N A A_N PC VDD VSS
XP1 Y Y_N PC VDD sg13_lv_pmos w=0.30u l=
.ends
