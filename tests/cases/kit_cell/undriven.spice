* hand-made inverter whose devices drive another node
.subckt sg13g2_inv_1 Y A VDD VSS
X0 Z A VSS VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=0.13u
X1 Z A VDD VDD sg13_lv_pmos ad=2p pd=6u as=2p ps=6u w=2u l=0.13u
Cw0 Y Z 1e-15
.ends sg13g2_inv_1
