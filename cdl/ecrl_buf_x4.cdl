* ecrl_buf_x4 -- ECRL buffer, dual rail, drive x4 (fan-out and long wires).  Hand-written schematic.
* Y = A, Y_N = A_N. The circuit of ecrl_buf_x1 with every device four times as wide:
*   cross-coupled PMOS: four 1.00 um fingers each (four devices in parallel): the charging and
*     recovery path of each output, a quarter of the x1's resistance for four times the load.
*   evaluation NMOS: two 0.90 um devices in parallel per output (1.80 um, 4.3x the x1's 0.42 um;
*     two strips of the x2's width rather than one wider strip), so the pull-down keeps the x1's
*     PMOS/NMOS ratio (4.00 / 1.80 = 2.2) while it holds its output at VSS early in the ramp.
* The input load is 4.3x the x1's: an x4 is driven by an x2 or x4, or sits at the end of a
* chain of growing drives.
.SUBCKT ecrl_buf_x4 A A_N Y Y_N PC VSS VDD
*.PININFO A:I A_N:I Y:O Y_N:O PC:B VSS:B VDD:B
MP1A Y_N Y PC VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MP1B Y_N Y PC VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MP1C Y_N Y PC VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MP1D Y_N Y PC VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MP2A Y Y_N PC VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MP2B Y Y_N PC VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MP2C Y Y_N PC VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MP2D Y Y_N PC VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MN1A Y_N A VSS VSS sg13_lv_nmos m=1 w=0.90u l=0.13u ng=1
MN1B Y_N A VSS VSS sg13_lv_nmos m=1 w=0.90u l=0.13u ng=1
MN2A Y A_N VSS VSS sg13_lv_nmos m=1 w=0.90u l=0.13u ng=1
MN2B Y A_N VSS VSS sg13_lv_nmos m=1 w=0.90u l=0.13u ng=1
.ENDS
