* ecrl_xor2_x1 -- ECRL XOR2/XNOR2, dual rail, drive x1.  Hand-written schematic.
* Y = A ^ B, Y_N = not (A ^ B).
* Pull-down networks (see ecrl_and2_x1), four series pairs, each listed from VSS to its output:
*   Y_N: A then B_N, or A_N then B     (Y_N low when A and B differ)
*   Y  : A_N then B_N, or A then B     (Y low when A and B are equal)
* The A rail sits next to VSS in every pair and the B rail next to the outputs.
* Sizes as ecrl_and2_x1: PMOS 1.00 um, every evaluation NMOS 0.42 um.
.SUBCKT ecrl_xor2_x1 A A_N B B_N Y Y_N PC VSS VDD
*.PININFO A:I A_N:I B:I B_N:I Y:O Y_N:O PC:B VSS:B VDD:B
MP1 Y_N Y PC VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MP2 Y Y_N PC VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MN1 N1 A VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN2 Y_N B_N N1 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN3 N2 A_N VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN4 Y_N B N2 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN5 N3 A_N VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN6 Y B_N N3 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN7 N4 A VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN8 Y B N4 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
.ENDS
