* egal_buf, hand-made stand-in for its own extraction
*=======================================================================
* egal_buf.spice    cross-check fixture, pin wiring in fF
*=======================================================================
.subckt egal_buf Y Y_N A A_N PC VDD VSS
X0 Y Y_N PC VDD sg13_lv_pmos w=0.3u l=0.13u
X1 n1 A Y VSS sg13_lv_nmos w=0.3u l=0.13u
X2 n2 A_N Y_N VSS sg13_lv_nmos w=0.3u l=0.13u
Cw0 Y VSS 0.3f
Cw1 Y_N VSS 0.3f
Cw2 Y Y_N 0.1f
Cw3 A VSS 0.2f
Cw4 A_N VSS 0.2f
Cw5 A A_N 0.05f
.ends egal_buf
