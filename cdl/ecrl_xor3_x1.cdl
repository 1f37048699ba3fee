* ecrl_xor3_x1 -- ECRL XOR3/XNOR3 (full-adder sum), dual rail, drive x1.  Hand-written schematic.
* Y = A ^ B ^ C, Y_N = its complement. With ecrl_maj3_x1 (carry) it makes a full adder.
* Pull-down networks (see ecrl_and2_x1: Y_N's network is the function): one chain of three
* series NMOS per input combination, each listed from VSS to its output (A rail next to VSS, B in
* the middle, C rail next to the output), in the order drawn:
*   Y_N (odd number of true inputs, Y_N low): A B_N C_N, A B C, A_N B C_N, A_N B_N C
*   Y   (even number):                         A_N B_N C_N, A_N B C, A B C_N, A B_N C
* Sizes: PMOS 1.00 um as ecrl_buf_x1; evaluation NMOS 0.42 um, the input load of every ECRL x1
* input (each input rail drives four gates). Three in series conduct about a third of one 0.42 um
* device: the chain has to hold its output near VSS against a 1.00 um PMOS until the other output,
* rising with PC, turns that PMOS off; the low level this leaves early in the ramp is what
* swing_low_max_v in lib/char reports, and the extracted function test shows the cell still
* resolves at typ and slow.
.SUBCKT ecrl_xor3_x1 A A_N B B_N C C_N Y Y_N PC VSS VDD
*.PININFO A:I A_N:I B:I B_N:I C:I C_N:I Y:O Y_N:O PC:B VSS:B VDD:B
MP1 Y_N Y PC VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MP2 Y Y_N PC VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MN1 N1 A VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN2 M1 B_N N1 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN3 Y_N C_N M1 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN4 N2 A VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN5 M2 B N2 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN6 Y_N C M2 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN7 N3 A_N VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN8 M3 B N3 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN9 Y_N C_N M3 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN10 N4 A_N VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN11 M4 B_N N4 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN12 Y_N C M4 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN13 N5 A_N VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN14 M5 B_N N5 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN15 Y C_N M5 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN16 N6 A_N VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN17 M6 B N6 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN18 Y C M6 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN19 N7 A VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN20 M7 B N7 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN21 Y C_N M7 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN22 N8 A VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN23 M8 B_N N8 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN24 Y C M8 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
.ENDS
