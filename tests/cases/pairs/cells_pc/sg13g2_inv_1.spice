* sg13g2_inv_1, hand-made stand-in for its own extraction
.subckt sg13g2_inv_1 Y A VDD VSS
X0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
Cw0 A VSS 0.1f
Cw1 A Y 0.05f
.ends sg13g2_inv_1
