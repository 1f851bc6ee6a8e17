* hand-made and2 with a port that the bench does not know
.subckt sg13g2_and2_1 X A B C VDD VSS
.ends sg13g2_and2_1
