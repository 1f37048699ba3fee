* pfal_buf_x4 -- PFAL buffer, dual rail, drive x4 (fan-out and long wires).  Hand-written schematic.
* Same circuit as pfal_buf_x1 (see its comments) with every device four times as wide:
*   latch: each inverter four fingers (NMOS 4 x 0.50 um, PMOS 4 x 1.00 um, drawn as four devices
*     in parallel), a quarter of the x1's resistance for four times the load.
*   evaluation NMOS: two 0.90 um devices in parallel per output (1.80 um, 4.3x the x1's 0.42 um;
*     two strips of the x2's width): in PFAL they charge the output from PC together with the
*     PMOS, so they scale with the latch.
* The input load is 4.3x the x1's: an x4 is driven by an x2 or x4.
.SUBCKT pfal_buf_x4 A A_N Y Y_N PC VSS VDD
*.PININFO A:I A_N:I Y:O Y_N:O PC:B VSS:B VDD:B
MN1A Y_N Y VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MN1B Y_N Y VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MN1C Y_N Y VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MN1D Y_N Y VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MN2A Y Y_N VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MN2B Y Y_N VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MN2C Y Y_N VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MN2D Y Y_N VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MP1A Y_N Y PC VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MP1B Y_N Y PC VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MP1C Y_N Y PC VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MP1D Y_N Y PC VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MP2A Y Y_N PC VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MP2B Y Y_N PC VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MP2C Y Y_N PC VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MP2D Y Y_N PC VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MN3A Y_N A_N PC VSS sg13_lv_nmos m=1 w=0.90u l=0.13u ng=1
MN3B Y_N A_N PC VSS sg13_lv_nmos m=1 w=0.90u l=0.13u ng=1
MN4A Y A PC VSS sg13_lv_nmos m=1 w=0.90u l=0.13u ng=1
MN4B Y A PC VSS sg13_lv_nmos m=1 w=0.90u l=0.13u ng=1
.ENDS
