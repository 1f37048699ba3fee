* pfal_buf_x1 -- PFAL buffer, dual rail, drive x1.  Hand-written schematic (never extracted).
*
* Circuit: two cross-coupled inverters whose PMOS sources sit on the power clock PC (the latch),
* and one evaluation NMOS from PC to each output, in parallel with that output's PMOS.
* While PC rises, the evaluation NMOS whose gate is high pulls its output up with PC; the latch
* then completes the swing (PMOS) and clamps the other output to VSS (NMOS). While PC falls, the
* high output gives its charge back to PC through its PMOS: the charge is recovered, not dumped.
* Y = A, Y_N = A_N.  PMOS bulks sit on VDD (well bias only: PC never exceeds VDD, so the
* source/drain-to-well junctions stay reverse biased and no current is drawn from VDD).
*
* Sizes for 1.2 V sg13_lv devices (L = 0.13 um, the minimum, for the least gate capacitance):
*   latch NMOS MN1/MN2   W = 0.50 um: clamps the low output; adiabatic loss goes as R*C, and the
*                        load a stage presents to the previous one is mostly these gates, so they
*                        stay small (0.5 um holds a single contact per terminal).
*   latch PMOS MP1/MP2   W = 1.00 um: 2x the NMOS for the lower hole mobility, so that charging
*                        (and recovery) through the PMOS is about as resistive as the NMOS path.
*   evaluation MN3/MN4   W = 0.42 um: only has to tip the latch at the start of the PC ramp, and
*                        its gate is the previous stage's load; 0.42 is also the widest strip
*                        on the evaluation array's 0.96 um pitch (strip + 0.54 um gap, 2 grid
*                        pitches of 0.48 um), see docs/cells.md.
.SUBCKT pfal_buf_x1 A A_N Y Y_N PC VSS VDD
*.PININFO A:I A_N:I Y:O Y_N:O PC:B VSS:B VDD:B
MN1 Y_N Y VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MN2 Y Y_N VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MP1 Y_N Y PC VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MP2 Y Y_N PC VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MN3 Y_N A_N PC VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN4 Y A PC VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
.ENDS
