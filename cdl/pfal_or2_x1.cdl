* pfal_or2_x1 -- PFAL OR2/NOR2, dual rail, drive x1.  Hand-written schematic.
* Y = A | B, Y_N = not (A | B) = A_N & B_N.
* Latch as pfal_buf_x1. Evaluation from PC: to Y_N through A_N then B_N in series (PC to Y_N),
* to Y through A or B in parallel. Evaluation NMOS 0.42 um (see pfal_and2_x1).
.SUBCKT pfal_or2_x1 A A_N B B_N Y Y_N PC VSS VDD
*.PININFO A:I A_N:I B:I B_N:I Y:O Y_N:O PC:B VSS:B VDD:B
MN1 Y_N Y VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MN2 Y Y_N VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MP1 Y_N Y PC VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MP2 Y Y_N PC VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MN3 N1 A_N PC VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN4 Y_N B_N N1 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN5 Y A PC VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN6 Y B PC VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
.ENDS
