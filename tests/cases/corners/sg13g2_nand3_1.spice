* hand-made sg13g2_nand3_1 ports in the kit's order for the corner run tests
.subckt sg13g2_nand3_1 Y A B C VDD VSS
.ends sg13g2_nand3_1
