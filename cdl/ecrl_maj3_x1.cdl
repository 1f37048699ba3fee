* ecrl_maj3_x1 -- ECRL majority (full-adder carry), dual rail, drive x1.  Hand-written schematic.
* Y = A & B | A & C | B & C, Y_N = its complement.
* A full adder is this cell (carry) beside ecrl_xor3_x1 (sum), on the same phase and fed by the
* same dual-rail A, B, Cin: a one-cell full adder would need two latches and two output pairs in
* one frame, which the family's single-latch floor plan does not have; as two cells the carry
* chain is timed and placed on its own (see pfal_maj3_x1).
* Pull-down networks (see ecrl_and2_x1: Y_N's network is the function), three series pairs per
* output, each listed from VSS to its output, the order drawn:
*   Y_N: A then B, A then C, C then B            (Y_N low when two or three inputs are high)
*   Y  : A_N then B_N, A_N then C_N, C_N then B_N
* Sizes: PMOS 1.00 um as ecrl_buf_x1; every evaluation NMOS 0.42 um (two in series at most, as
* ecrl_and2_x1), each input driving four gates.
.SUBCKT ecrl_maj3_x1 A A_N B B_N C C_N Y Y_N PC VSS VDD
*.PININFO A:I A_N:I B:I B_N:I C:I C_N:I Y:O Y_N:O PC:B VSS:B VDD:B
MP1 Y_N Y PC VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MP2 Y Y_N PC VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MN1 N1 A VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN2 Y_N B N1 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN3 N2 A VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN4 Y_N C N2 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN5 N3 C VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN6 Y_N B N3 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN7 N4 A_N VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN8 Y B_N N4 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN9 N5 A_N VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN10 Y C_N N5 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN11 N6 C_N VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN12 Y B_N N6 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
.ENDS
