* pfal_mux2_x1 -- PFAL MUX2, dual rail, drive x1.  Hand-written schematic.
* Y = S ? B : A, Y_N = S ? B_N : A_N.
* Latch as pfal_buf_x1. Evaluation from PC, four series pairs (select next to PC, data next to
* the output, each listed PC first):
*   Y_N: S then B_N, or S_N then A_N
*   Y  : S_N then A, or S then B
* Evaluation NMOS 0.42 um (see pfal_and2_x1).
.SUBCKT pfal_mux2_x1 A A_N B B_N S S_N Y Y_N PC VSS VDD
*.PININFO A:I A_N:I B:I B_N:I S:I S_N:I Y:O Y_N:O PC:B VSS:B VDD:B
MN1 Y_N Y VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MN2 Y Y_N VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MP1 Y_N Y PC VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MP2 Y Y_N PC VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MN3 N1 S PC VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN4 Y_N B_N N1 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN5 N2 S_N PC VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN6 Y_N A_N N2 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN7 N3 S_N PC VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN8 Y A N3 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN9 N4 S PC VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN10 Y B N4 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
.ENDS
