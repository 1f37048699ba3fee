* ecrl_or2_x1 -- ECRL OR2/NOR2, dual rail, drive x1.  Hand-written schematic.
* Y = A | B, Y_N = not (A | B).
* Pull-down networks (see ecrl_and2_x1): Y_N to VSS through A or B in parallel (Y_N low when
* A | B), Y to VSS through A_N then B_N in series (listed from VSS to Y).
* Sizes as ecrl_and2_x1: PMOS 1.00 um, every evaluation NMOS 0.42 um.
.SUBCKT ecrl_or2_x1 A A_N B B_N Y Y_N PC VSS VDD
*.PININFO A:I A_N:I B:I B_N:I Y:O Y_N:O PC:B VSS:B VDD:B
MP1 Y_N Y PC VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MP2 Y Y_N PC VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MN1 Y_N A VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN2 Y_N B VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN3 N1 A_N VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN4 Y B_N N1 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
.ENDS
