* pfal_xor3_x1 -- PFAL XOR3/XNOR3 (full-adder sum), dual rail, drive x1.  Hand-written schematic.
* Y = A ^ B ^ C, Y_N = its complement. With pfal_maj3_x1 (carry) it makes a full adder.
* Latch as pfal_buf_x1. Evaluation from PC: one chain of three series NMOS per input combination,
* each listed PC first (A rail next to PC, B in the middle, C rail next to the output), in the
* order drawn:
*   Y_N (even number of true inputs): A_N B_N C_N, A_N B C, A B C_N, A B_N C
*   Y   (odd number):                 A B_N C_N,   A B C,   A_N B C_N, A_N B_N C
* Eight chains of three, not a shared tree: the family draws every branch as its own strip; the
* order puts equal gates of neighbouring strips on one poly line where the parities allow.
* Sizes: evaluation NMOS 0.42 um, the input load of every PFAL x1 input; each input rail drives
* four gates. Three in series conduct about a third of one device: in PFAL the chain only tips
* the latch and charges its output alongside the PMOS, so the cost is delay (lib/char), not
* function; widening the chains would widen every input's load with them.
.SUBCKT pfal_xor3_x1 A A_N B B_N C C_N Y Y_N PC VSS VDD
*.PININFO A:I A_N:I B:I B_N:I C:I C_N:I Y:O Y_N:O PC:B VSS:B VDD:B
MN1 Y_N Y VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MN2 Y Y_N VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MP1 Y_N Y PC VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MP2 Y Y_N PC VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MN3 N1 A_N PC VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN4 M1 B_N N1 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN5 Y_N C_N M1 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN6 N2 A_N PC VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN7 M2 B N2 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN8 Y_N C M2 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN9 N3 A PC VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN10 M3 B N3 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN11 Y_N C_N M3 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN12 N4 A PC VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN13 M4 B_N N4 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN14 Y_N C M4 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN15 N5 A PC VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN16 M5 B_N N5 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN17 Y C_N M5 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN18 N6 A PC VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN19 M6 B N6 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN20 Y C M6 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN21 N7 A_N PC VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN22 M7 B N7 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN23 Y C_N M7 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN24 N8 A_N PC VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN25 M8 B_N N8 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN26 Y C M8 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
.ENDS
