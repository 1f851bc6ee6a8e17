* small block, hand-summed capacitance
*=======================================================================
* small.spice    pair report fixture, values in fF
*=======================================================================
.subckt egal_pe PC0 PC1 VDD VSS a a_n z
X0 p p_n PC0 VDD sg13_lv_pmos w=0.3u l=0.13u
X1 x_one/n1 a p VSS sg13_lv_nmos w=0.3u l=0.13u
X2 x_one/n2 a_n p_n VSS sg13_lv_nmos w=0.3u l=0.13u
X3 q q_n PC1 VDD sg13_lv_pmos w=0.3u l=0.13u
X4 x_two/n1 p q VSS sg13_lv_nmos w=0.3u l=0.13u
X5 x_two/n2 p_n q_n VSS sg13_lv_nmos w=0.3u l=0.13u
X6 z q VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X7 z q VDD VDD sg13_lv_pmos w=1.12u l=0.13u
C0 p VSS 2f
C1 p_n VSS 2.5f
C2 p PC0 0.6f
C3 p_n PC0 0.6f
C4 p PC1 0.4f
C5 p q 0.3f
C6 p_n q_n 0.1f
C7 p p_n 0.5f
C8 p x_one/n1 0.05f
C9 p x_two/n1 0.02f
C10 p z 0.07f
C11 p_n FILLER_0_0/a_1# 0.01f $ **FLOATING
C12 p a 0.2f
C13 p VDD 0.3f
C14 a VSS 0.5f
C15 a_n VSS 0.4f
C16 q VSS 1f
C17 q_n VSS 1f
.ends
