* n2n2p_buf_x1 -- 2N-2N2P buffer, dual rail.  Hand-written schematic.
* ECRL (ecrl_buf_x1) plus a cross-coupled NMOS pair from the outputs to ground, which holds the
* low output at VSS for the whole cycle (no floating output). Evaluation NMOS from each output to
* ground in parallel with the latch NMOS. Y = A, Y_N = A_N.
* Sizes: latch as pfal_buf_x1 (NMOS 0.50 um, PMOS 1.00 um), evaluation NMOS 0.42 um.
.SUBCKT n2n2p_buf_x1 A A_N Y Y_N PC VSS VDD
*.PININFO A:I A_N:I Y:O Y_N:O PC:B VSS:B VDD:B
MN1 Y_N Y VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MN2 Y Y_N VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MP1 Y_N Y PC VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MP2 Y Y_N PC VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MN3 Y_N A VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN4 Y A_N VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
.ENDS
