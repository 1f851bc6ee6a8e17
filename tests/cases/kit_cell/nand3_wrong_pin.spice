* hand-made nand3 with its third input misnamed D
.subckt sg13g2_nand3_1 Y A B D VDD VSS
.ends sg13g2_nand3_1
