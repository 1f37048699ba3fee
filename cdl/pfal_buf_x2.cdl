* pfal_buf_x2 -- PFAL buffer, dual rail, drive x2.  Hand-written schematic (never extracted).
* Same circuit as pfal_buf_x1 (see its comments) with every device doubled in width: each latch
* inverter is two fingers (drawn as two devices in parallel), the evaluation NMOS are 0.90 um
* (2.1x the x1's 0.42 um; 0.90 is the next width on the evaluation strips' 0.48 um grid). Twice
* the current at the same gate length: half the charging resistance for a load twice as large.
.SUBCKT pfal_buf_x2 A A_N Y Y_N PC VSS VDD
*.PININFO A:I A_N:I Y:O Y_N:O PC:B VSS:B VDD:B
MN1A Y_N Y VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MN1B Y_N Y VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MN2A Y Y_N VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MN2B Y Y_N VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MP1A Y_N Y PC VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MP1B Y_N Y PC VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MP2A Y Y_N PC VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MP2B Y Y_N PC VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MN3 Y_N A_N PC VSS sg13_lv_nmos m=1 w=0.90u l=0.13u ng=1
MN4 Y A PC VSS sg13_lv_nmos m=1 w=0.90u l=0.13u ng=1
.ENDS
