* hand-made egal_nand3 ports for the corner run tests
.subckt egal_nand3 Y Y_N A A_N B B_N C C_N PC VDD VSS
.ends egal_nand3
