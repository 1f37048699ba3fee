* ecrl_and2_x1 -- ECRL AND2/NAND2, dual rail, drive x1.  Hand-written schematic.
* Y = A & B, Y_N = not (A & B).
* ECRL evaluates by pulling the output that must stay low to VSS while PC rises; the other output
* follows PC through its PMOS. So Y_N's pull-down network is the function itself, Y's its
* complement: Y_N to VSS through A then B in series (listed from VSS to Y_N, the order they are
* drawn), Y to VSS through A_N or B_N in parallel.
* Sizes: cross-coupled PMOS 1.00 um as ecrl_buf_x1. Evaluation NMOS 0.42 um, the series pair
* included: the pair only has to hold Y_N near VSS against a PMOS whose gate (Y) is rising, and
* keeping every gate at 0.42 um keeps each input the same load for its driver across the library.
* The price, a higher low level on Y_N early in the ramp, is measured (swing_low_max_v in lib/char).
.SUBCKT ecrl_and2_x1 A A_N B B_N Y Y_N PC VSS VDD
*.PININFO A:I A_N:I B:I B_N:I Y:O Y_N:O PC:B VSS:B VDD:B
MP1 Y_N Y PC VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MP2 Y Y_N PC VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MN1 N1 A VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN2 Y_N B N1 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN3 Y A_N VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN4 Y B_N VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
.ENDS
