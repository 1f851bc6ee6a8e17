* egal_buf, hand-made stand-in for its own extraction, with its input
* pins wired to PC as well (cells/egal_buf.spice plus Cw10 and Cw11)
.subckt egal_buf Y Y_N A A_N PC VDD VSS
X0 Y Y_N PC VDD sg13_lv_pmos w=0.3u l=0.13u
X1 n1 A Y VSS sg13_lv_nmos w=0.3u l=0.13u
X2 n2 A_N Y_N VSS sg13_lv_nmos w=0.3u l=0.13u
Cw0 Y VSS 1f
Cw1 Y_N VSS 1.2f
Cw2 Y PC 0.4f
Cw3 Y_N PC 0.45f
Cw4 Y Y_N 0.3f
Cw5 Y A 0.1f
Cw6 A VSS 0.2f
Cw7 A_N VSS 0.25f
Cw8 A A_N 0.1f
Cw9 Y VDD 0.1f
Cw10 A PC 0.03f
Cw11 A_N PC 0.01f
.ends egal_buf
