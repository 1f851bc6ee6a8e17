* block bench split case
*=======================================================================
* split.spice    supply split of a small egal_pe, hand-written
*=======================================================================
.subckt egal_pe VDD VSS s0 s0_n s0_q PC3
+ p0
* egal latch device: its bulk on VDD stays
X0 s0 s0_n PC3 VDD sg13_lv_pmos w=0.3u l=0.13u
* capture inverter: its drain on a kit output moves
X1 s0_set_n s0 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
* a node inside a kit cell moves its device
X2 x_s0_q/a_10_20# s0_set_n VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X3 x_s0_q/a_10_20# s0 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
* capacitors to VDD: an egal rail stays, a kit output moves
C0 p0 VDD 0.5f
C1 VDD s0_q 0.25f
C2 s0 VSS 1f
.ends
