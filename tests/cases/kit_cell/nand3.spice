* hand-made nand3 ports in the kit's order for the deck tests
.subckt sg13g2_nand3_1 Y A B C VDD VSS
.ends sg13g2_nand3_1
