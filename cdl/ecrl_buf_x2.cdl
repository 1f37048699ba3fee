* ecrl_buf_x2 -- ECRL buffer, dual rail, drive x2.  Hand-written schematic.
* Y = A, Y_N = A_N. The circuit of ecrl_buf_x1 with every device doubled:
*   cross-coupled PMOS: two 1.00 um fingers each (drawn as two devices in parallel). In ECRL the
*     PMOS is the only path that charges an output from PC and gives the charge back, so it sets
*     the drive: twice the width, half the resistance for a load twice as large (same R*C loss).
*   evaluation NMOS 0.90 um (2.1x the x1's 0.42 um; 0.90 is the next width on the evaluation
*     strips' 0.48 um grid): it must hold its output at VSS against a PMOS twice as wide while PC
*     first rises, so it scales with the PMOS (PMOS/NMOS 2.2, as 2.4 in the x1).
.SUBCKT ecrl_buf_x2 A A_N Y Y_N PC VSS VDD
*.PININFO A:I A_N:I Y:O Y_N:O PC:B VSS:B VDD:B
MP1A Y_N Y PC VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MP1B Y_N Y PC VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MP2A Y Y_N PC VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MP2B Y Y_N PC VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MN1 Y_N A VSS VSS sg13_lv_nmos m=1 w=0.90u l=0.13u ng=1
MN2 Y A_N VSS VSS sg13_lv_nmos m=1 w=0.90u l=0.13u ng=1
.ENDS
