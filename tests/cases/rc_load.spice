* rc_load
*=======================================================================
* rc_load.spice    plain RC load in place of a cell
*=======================================================================
.subckt egal_buf Y Y_N A A_N PC VDD VSS
R1  PC   x    10k
C1  x    VSS  100f
RY  Y    VSS  1meg
RYN Y_N  VSS  1meg
.ends
