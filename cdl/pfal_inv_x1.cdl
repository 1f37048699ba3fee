* pfal_inv_x1 -- PFAL inverter, dual rail, drive x1.  Hand-written schematic (never extracted).
* The buffer's circuit with the evaluation inputs crossed: Y = A_N (= not A), Y_N = A.
* Sizes as pfal_buf_x1 (latch NMOS 0.50 um, PMOS 1.00 um, evaluation 0.42 um; reasons there).
.SUBCKT pfal_inv_x1 A A_N Y Y_N PC VSS VDD
*.PININFO A:I A_N:I Y:O Y_N:O PC:B VSS:B VDD:B
MN1 Y_N Y VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MN2 Y Y_N VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MP1 Y_N Y PC VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MP2 Y Y_N PC VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MN3 Y_N A PC VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN4 Y A_N PC VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
.ENDS
