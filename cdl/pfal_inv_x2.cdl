* pfal_inv_x2 -- PFAL inverter, dual rail, drive x2.  Hand-written schematic (never extracted).
* pfal_inv_x1 with every device doubled (two latch fingers per inverter, evaluation 0.90 um);
* see pfal_buf_x2 for the sizing.  Y = A_N, Y_N = A.
.SUBCKT pfal_inv_x2 A A_N Y Y_N PC VSS VDD
*.PININFO A:I A_N:I Y:O Y_N:O PC:B VSS:B VDD:B
MN1A Y_N Y VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MN1B Y_N Y VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MN2A Y Y_N VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MN2B Y Y_N VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MP1A Y_N Y PC VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MP1B Y_N Y PC VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MP2A Y Y_N PC VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MP2B Y Y_N PC VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MN3 Y_N A PC VSS sg13_lv_nmos m=1 w=0.90u l=0.13u ng=1
MN4 Y A_N PC VSS sg13_lv_nmos m=1 w=0.90u l=0.13u ng=1
.ENDS
