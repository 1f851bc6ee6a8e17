* tiny block, hand-summed capacitance
*=======================================================================
* tiny.spice    cross-check fixture, flat block in fF
*=======================================================================
* Routing parts, the total less the driver's Y or Y_N (0.4) and each
* receiver's A or A_N (0.25, the inverter's A 0.15):
*   p 3.65 - 0.65 = 3.0    p_n 1.65 - 0.65 = 1.0
*   q 1.85 - 0.65 = 1.2    q_n 3.45 - 0.65 = 2.8
*   r 2.85 - 0.65 = 2.2    r_n 2.45 - 0.65 = 1.8
*   s 1.55 - 0.55 = 1.0    s_n 2.15 - 0.4  = 1.75
.subckt egal_pe PC0 PC1 PC2 PC3 VDD VSS a a_n s s_n z
X0 p p_n PC0 VDD sg13_lv_pmos w=0.3u l=0.13u
X1 x_p/n1 a p VSS sg13_lv_nmos w=0.3u l=0.13u
X2 x_p/n2 a_n p_n VSS sg13_lv_nmos w=0.3u l=0.13u
X3 q q_n PC1 VDD sg13_lv_pmos w=0.3u l=0.13u
X4 x_q/n1 p q VSS sg13_lv_nmos w=0.3u l=0.13u
X5 x_q/n2 p_n q_n VSS sg13_lv_nmos w=0.3u l=0.13u
X6 r r_n PC2 VDD sg13_lv_pmos w=0.3u l=0.13u
X7 x_r/n1 q r VSS sg13_lv_nmos w=0.3u l=0.13u
X8 x_r/n2 q_n r_n VSS sg13_lv_nmos w=0.3u l=0.13u
X9 s s_n PC3 VDD sg13_lv_pmos w=0.3u l=0.13u
X10 x_s/n1 r s VSS sg13_lv_nmos w=0.3u l=0.13u
X11 x_s/n2 r_n s_n VSS sg13_lv_nmos w=0.3u l=0.13u
X12 z s VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X13 z s VDD VDD sg13_lv_pmos w=1.12u l=0.13u
C0 p p_n 0.2f
C1 p VSS 2f
C2 p PC1 1f
C3 p FILLER_0_0/a_1# 0.45f $ **FLOATING
C4 p_n VSS 1.2f
C5 p_n PC1 0.25f
C6 q q_n 0.3f
C7 q VSS 1f
C8 q PC2 0.55f
C9 q_n VSS 2.5f
C10 q_n PC2 0.65f
C11 r r_n 0.25f
C12 r VSS 2f
C13 r PC3 0.6f
C14 r_n VSS 1.9f
C15 r_n PC3 0.3f
C16 s s_n 0.15f
C17 s VSS 1.1f
C18 s PC0 0.3f
C19 s_n VSS 1.5f
C20 s_n PC0 0.5f
C21 a a_n 0.1f
C22 a VSS 1f
.ends egal_pe
