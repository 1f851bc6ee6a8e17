* cap_small, a made-up cell for the capacitance report tests
.subckt cap_small Y Y_N A A_N PC VDD VSS
X0 Y A n1 VSS sg13_lv_nmos w=0.3u l=0.13u
X1 n1 A_N Y_N VSS sg13_lv_nmos ad=57f
+ w=0.3u l=0.13u
X2 n1 PC VSS VSS sg13_lv_nmos w=0.3u l=0.13u
C0 Y Y_N 0.25f
C1 Y_N Y 5e-17
C2 Y VSS 1.2e-15
C3 VSS Y 0.2f
C4 Y_N VSS 1e-15
C5 PC Y 0.5f
C6 Y_N PC 0.0007p
C7 Y VDD 100e-18
C8 VDD Y_N 1E-16
C9 Y A 0.05f
C10 Y_N A 0.02f
C11 A_N Y 0.02f
C12 Y_N A_N 0.05f
C13 n1 Y 0.15f
C14 Y_N n1 1.5e-16
C15 A A_N 4e-16
C16 A PC 0.3f
C17 PC A_N 0.6f
C18 A VDD 2.5e-16
C19 A_N VDD 0.15f
C20 VSS A 0.2f
C21 A_N VSS 2e-16
C22 PC VSS 0.3f
C23 VDD VSS 1f
.ends cap_small
