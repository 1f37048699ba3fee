* ecrl_buf_x1 -- ECRL (efficient charge recovery logic) buffer, dual rail.  Hand-written schematic.
* Two cross-coupled PMOS from the power clock PC to the outputs, and one evaluation NMOS from each
* output to ground: while PC rises, the NMOS whose gate is high holds its output at VSS and the
* other output follows PC through its PMOS (whose gate is that low output). Y = A, Y_N = A_N.
* No NMOS latch: the low output floats once PC falls below the PMOS threshold (ECRL's known
* non-adiabatic residue, which 2N-2N2P removes with a cross-coupled NMOS pair).
* Sizes: PMOS 1.00 um (as the PFAL latch, so charge and recovery paths compare), evaluation NMOS
* 0.42 um (as the PFAL evaluation devices: the same input load across the library).
.SUBCKT ecrl_buf_x1 A A_N Y Y_N PC VSS VDD
*.PININFO A:I A_N:I Y:O Y_N:O PC:B VSS:B VDD:B
MP1 Y_N Y PC VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MP2 Y Y_N PC VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MN1 Y_N A VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN2 Y A_N VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
.ENDS
