* hand-made and2 ports for the deck tests
.subckt sg13g2_and2_1 X A B VDD VSS
.ends sg13g2_and2_1
