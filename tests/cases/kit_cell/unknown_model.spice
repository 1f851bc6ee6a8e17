* hand-made inverter with a device model of no known junction
.subckt sg13g2_inv_1 Y A VDD VSS
X0 Y A VSS VSS sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=0.45u
X1 Y A VDD VDD sg13_lv_pmos ad=2p pd=6u as=2p ps=6u w=2u l=0.13u
.ends sg13g2_inv_1
