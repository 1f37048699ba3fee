* if_sync -- CMOS-to-adiabatic input synchroniser, single-height CMOS row cell (issue 6).
* Hand-written schematic (never extracted).
*
* Function: samples the static CMOS input D and drives the dual-rail adiabatic pair Y / Y_N timed
* to the power clock PC (a phase line, PC is an input of the cell: it feeds a gate and the sources
* of two transmission gates):
*   INV_a, INV_b   P1 = !PC, P2 = !P1: sharp copies of the slow trapezoidal PC for the latch
*   latch          transmission gate D -> X while PC is low (MN7 gate P1, MP7 gate P2); INV2 X -> QN;
*                  clocked inverter QN -> X enabled while PC is high (MN8 gate P2, MP6 gate P1).
*                  It closes as PC rises through about VDD/2, so X is D sampled at the start of
*                  the evaluate ramp and stays fixed for the whole PC pulse.
*   output stage   transmission gate PC -> Y (MN3 gate X, MP2 gate QN) and PC -> Y_N (MN4 gate QN,
*                  MP3 gate X); pull-down Y -> VSS (MN2 gate QN) and Y_N -> VSS (MN5 gate X).
* X = 1: Y follows PC (charged and discharged adiabatically through the transmission gate, the
* charge goes back to PC), Y_N is held at VSS; X = 0: the other way round. D must be stable from
* a setup time before PC starts rising until PC is back at 0: the latch is transparent whenever PC
* is below about VDD/2, on the falling ramp too, so a change of D while PC is up swaps Y and Y_N
* part-way down the ramp (measured: the wrong rail gets PC from about 0.5 V down). D may change
* only in the wait phase (PC = 0), which is where a CMOS source timed to the phase clock puts it.
* 18 transistors.
*
* Sizes (1.2 V sg13_lv, L = 0.13 um): NMOS W = 0.42 um, PMOS W = 0.79 um (the template's
* four-track widths, docs/cmos.md). The transmission gates carry only the charge of the adiabatic
* load (a few gates of the next stage, some fF) over the PC ramp (ns), so their resistance (a few
* kOhm) adds an R*C loss far below the load's own; wider gates would load PC more.
.SUBCKT if_sync D PC Y Y_N VDD VSS
*.PININFO D:I PC:I Y:O Y_N:O VDD:B VSS:B
* INV2: X -> QN
MN1 QN X VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP1 QN X VDD VDD sg13_lv_pmos m=1 w=0.79u l=0.13u ng=1
* output stage
MN2 Y QN VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN3 Y X PC VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP2 Y QN PC VDD sg13_lv_pmos m=1 w=0.79u l=0.13u ng=1
MN4 Y_N QN PC VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP3 Y_N X PC VDD sg13_lv_pmos m=1 w=0.79u l=0.13u ng=1
MN5 Y_N X VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
* INV_a: PC -> P1
MN6 P1 PC VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP4 P1 PC VDD VDD sg13_lv_pmos m=1 w=0.79u l=0.13u ng=1
* latch
MN7 X P1 D VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN8 X P2 m1 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN9 m1 QN VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP5 m2 QN VDD VDD sg13_lv_pmos m=1 w=0.79u l=0.13u ng=1
MP6 X P1 m2 VDD sg13_lv_pmos m=1 w=0.79u l=0.13u ng=1
MP7 X P2 D VDD sg13_lv_pmos m=1 w=0.79u l=0.13u ng=1
* INV_b: P1 -> P2
MN10 P2 P1 VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP8 P2 P1 VDD VDD sg13_lv_pmos m=1 w=0.79u l=0.13u ng=1
.ENDS
