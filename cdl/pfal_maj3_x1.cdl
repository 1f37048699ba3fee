* pfal_maj3_x1 -- PFAL majority (full-adder carry), dual rail, drive x1.  Hand-written schematic.
* Y = A & B | A & C | B & C, Y_N = its complement = the majority of A_N, B_N, C_N.
* A full adder is this cell (carry) beside pfal_xor3_x1 (sum), both on the same phase and fed by
* the same dual-rail A, B, Cin; a one-cell full adder would need two latches and two output
* pairs in one frame, which the family's single-latch floor plan does not have, and as two cells
* the carry chain can be timed and placed on its own.
* Latch as pfal_buf_x1. Evaluation from PC, three series pairs per output, one per pair of
* inputs (each listed PC first, the order drawn):
*   Y_N: A_N then B_N, A_N then C_N, C_N then B_N
*   Y  : A then B,     A then C,     C then B
* (A next to PC, B next to the output; C is next to the output in one pair and next to PC in
* the other: three pairs cannot put each input on one side.) Two series devices, not a shared
* A-(B|C) | B-C network of ten: the family draws every branch as its own strip.
* Sizes: evaluation NMOS 0.42 um as every PFAL x1 input (see pfal_and2_x1): each input drives
* four gates here (two per rail), twice an and2's load.
.SUBCKT pfal_maj3_x1 A A_N B B_N C C_N Y Y_N PC VSS VDD
*.PININFO A:I A_N:I B:I B_N:I C:I C_N:I Y:O Y_N:O PC:B VSS:B VDD:B
MN1 Y_N Y VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MN2 Y Y_N VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MP1 Y_N Y PC VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MP2 Y Y_N PC VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MN3 N1 A_N PC VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN4 Y_N B_N N1 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN5 N2 A_N PC VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN6 Y_N C_N N2 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN7 N3 C_N PC VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN8 Y_N B_N N3 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN9 N4 A PC VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN10 Y B N4 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN11 N5 A PC VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN12 Y C N5 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN13 N6 C PC VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN14 Y B N6 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
.ENDS
