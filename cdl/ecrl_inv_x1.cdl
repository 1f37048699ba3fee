* ecrl_inv_x1 -- ECRL inverter, dual rail, drive x1.  Hand-written schematic.
* Y = A_N, Y_N = A.  The ECRL buffer (ecrl_buf_x1) with its evaluation gates exchanged: the
* NMOS on A_N pulls Y_N to VSS while PC rises, the NMOS on A pulls Y. In a dual-rail family an
* inverter is a buffer with its rails crossed; it is a cell of its own so that a netlist can name
* the function and a router need not cross the two input wires.
* Sizes as ecrl_buf_x1: cross-coupled PMOS 1.00 um (the only path that charges an output and
* recovers its charge), evaluation NMOS 0.42 um (the input load every ECRL x1 input presents).
.SUBCKT ecrl_inv_x1 A A_N Y Y_N PC VSS VDD
*.PININFO A:I A_N:I Y:O Y_N:O PC:B VSS:B VDD:B
MP1 Y_N Y PC VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MP2 Y Y_N PC VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MN1 Y_N A_N VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN2 Y A VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
.ENDS
