* pfal_xor2_x1 -- PFAL XOR2/XNOR2, dual rail, drive x1.  Hand-written schematic.
* Y = A ^ B, Y_N = not (A ^ B).
* Latch as pfal_buf_x1. Evaluation from PC, four series pairs (each listed PC first):
*   Y_N: A then B, or A_N then B_N        (A and B equal)
*   Y  : A_N then B, or A then B_N        (A and B differ)
* The A-rail inputs sit next to PC in every pair and the B-rail inputs next to the outputs, so
* each input drives gates of one height in the layout. Evaluation NMOS 0.42 um (see pfal_and2_x1).
.SUBCKT pfal_xor2_x1 A A_N B B_N Y Y_N PC VSS VDD
*.PININFO A:I A_N:I B:I B_N:I Y:O Y_N:O PC:B VSS:B VDD:B
MN1 Y_N Y VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MN2 Y Y_N VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MP1 Y_N Y PC VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MP2 Y Y_N PC VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MN3 N1 A PC VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN4 Y_N B N1 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN5 N2 A_N PC VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN6 Y_N B_N N2 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN7 N3 A_N PC VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN8 Y B N3 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN9 N4 A PC VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN10 Y B_N N4 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
.ENDS
