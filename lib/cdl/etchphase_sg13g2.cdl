* etchphase_sg13g2: every etchphase cell's hand-written schematic (cdl/), concatenated by
* flow/views/make_views.py; do not edit.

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

* pfal_buf_x2 -- PFAL buffer, dual rail, drive x2.  Hand-written schematic (never extracted).
* Same circuit as pfal_buf_x1 (see its comments) with every device doubled in width: each latch
* inverter is two fingers (drawn as two devices in parallel), the evaluation NMOS are 0.90 um
* (2.1x the x1's 0.42 um; 0.90 is the next width on the evaluation strips' 0.48 um grid). Twice
* the current at the same gate length: half the charging resistance for a load twice as large.
.SUBCKT pfal_buf_x2 A A_N Y Y_N PC VSS VDD
*.PININFO A:I A_N:I Y:O Y_N:O PC:B VSS:B VDD:B
MN1A Y_N Y VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MN1B Y_N Y VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MN2A Y Y_N VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MN2B Y Y_N VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MP1A Y_N Y PC VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MP1B Y_N Y PC VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MP2A Y Y_N PC VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MP2B Y Y_N PC VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MN3 Y_N A_N PC VSS sg13_lv_nmos m=1 w=0.90u l=0.13u ng=1
MN4 Y A PC VSS sg13_lv_nmos m=1 w=0.90u l=0.13u ng=1
.ENDS

* pfal_inv_x1 -- PFAL inverter, dual rail, drive x1.  Hand-written schematic (never extracted).
* The buffer's circuit with the evaluation inputs crossed: Y = A_N (= not A), Y_N = A.
* Sizes as pfal_buf_x1 (latch NMOS 0.50 um, PMOS 1.00 um, evaluation 0.42 um; reasons there).
.SUBCKT pfal_inv_x1 A A_N Y Y_N PC VSS VDD
*.PININFO A:I A_N:I Y:O Y_N:O PC:B VSS:B VDD:B
MN1 Y_N Y VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MN2 Y Y_N VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MP1 Y_N Y PC VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MP2 Y Y_N PC VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MN3 Y_N A PC VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN4 Y A_N PC VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
.ENDS

* pfal_inv_x2 -- PFAL inverter, dual rail, drive x2.  Hand-written schematic (never extracted).
* pfal_inv_x1 with every device doubled (two latch fingers per inverter, evaluation 0.90 um);
* see pfal_buf_x2 for the sizing.  Y = A_N, Y_N = A.
.SUBCKT pfal_inv_x2 A A_N Y Y_N PC VSS VDD
*.PININFO A:I A_N:I Y:O Y_N:O PC:B VSS:B VDD:B
MN1A Y_N Y VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MN1B Y_N Y VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MN2A Y Y_N VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MN2B Y Y_N VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MP1A Y_N Y PC VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MP1B Y_N Y PC VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MP2A Y Y_N PC VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MP2B Y Y_N PC VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MN3 Y_N A PC VSS sg13_lv_nmos m=1 w=0.90u l=0.13u ng=1
MN4 Y A_N PC VSS sg13_lv_nmos m=1 w=0.90u l=0.13u ng=1
.ENDS

* pfal_and2_x1 -- PFAL AND2/NAND2, dual rail, drive x1.  Hand-written schematic.
* Y = A & B, Y_N = not (A & B) = A_N | B_N.
* Latch as pfal_buf_x1. Evaluation from PC: to Y through A then B in series (listed from PC to Y,
* the order they are drawn), to Y_N through A_N or B_N in parallel. All evaluation NMOS 0.42 um:
* the series pair is slower to tip the latch, but the latch finishes the swing, and keeping the
* inputs' gate load equal to the buffer's keeps every PFAL input the same load for its driver.
.SUBCKT pfal_and2_x1 A A_N B B_N Y Y_N PC VSS VDD
*.PININFO A:I A_N:I B:I B_N:I Y:O Y_N:O PC:B VSS:B VDD:B
MN1 Y_N Y VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MN2 Y Y_N VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MP1 Y_N Y PC VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MP2 Y Y_N PC VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MN3 Y_N A_N PC VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN4 Y_N B_N PC VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN5 N1 A PC VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN6 Y B N1 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
.ENDS

* pfal_or2_x1 -- PFAL OR2/NOR2, dual rail, drive x1.  Hand-written schematic.
* Y = A | B, Y_N = not (A | B) = A_N & B_N.
* Latch as pfal_buf_x1. Evaluation from PC: to Y_N through A_N then B_N in series (PC to Y_N),
* to Y through A or B in parallel. Evaluation NMOS 0.42 um (see pfal_and2_x1).
.SUBCKT pfal_or2_x1 A A_N B B_N Y Y_N PC VSS VDD
*.PININFO A:I A_N:I B:I B_N:I Y:O Y_N:O PC:B VSS:B VDD:B
MN1 Y_N Y VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MN2 Y Y_N VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MP1 Y_N Y PC VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MP2 Y Y_N PC VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MN3 N1 A_N PC VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN4 Y_N B_N N1 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN5 Y A PC VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN6 Y B PC VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
.ENDS

* pfal_xor2_x1 -- PFAL XOR2/XNOR2, dual rail, drive x1.  Hand-written schematic.
* Y = A ^ B, Y_N = not (A ^ B).
* Latch as pfal_buf_x1. Evaluation from PC, four series pairs (each listed PC first):
*   Y_N: A then B, or A_N then B_N        (A and B equal)
*   Y  : A_N then B, or A then B_N        (A and B differ)
* The A-rail inputs sit next to PC in every pair and the B-rail inputs next to the outputs, so
* each input drives gates of one height in the layout. Evaluation NMOS 0.42 um (see pfal_and2_x1).
.SUBCKT pfal_xor2_x1 A A_N B B_N Y Y_N PC VSS VDD
*.PININFO A:I A_N:I B:I B_N:I Y:O Y_N:O PC:B VSS:B VDD:B
MN1 Y_N Y VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MN2 Y Y_N VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MP1 Y_N Y PC VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MP2 Y Y_N PC VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MN3 N1 A PC VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN4 Y_N B N1 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN5 N2 A_N PC VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN6 Y_N B_N N2 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN7 N3 A_N PC VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN8 Y B N3 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN9 N4 A PC VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN10 Y B_N N4 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
.ENDS

* pfal_mux2_x1 -- PFAL MUX2, dual rail, drive x1.  Hand-written schematic.
* Y = S ? B : A, Y_N = S ? B_N : A_N.
* Latch as pfal_buf_x1. Evaluation from PC, four series pairs (select next to PC, data next to
* the output, each listed PC first):
*   Y_N: S then B_N, or S_N then A_N
*   Y  : S_N then A, or S then B
* Evaluation NMOS 0.42 um (see pfal_and2_x1).
.SUBCKT pfal_mux2_x1 A A_N B B_N S S_N Y Y_N PC VSS VDD
*.PININFO A:I A_N:I B:I B_N:I S:I S_N:I Y:O Y_N:O PC:B VSS:B VDD:B
MN1 Y_N Y VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MN2 Y Y_N VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MP1 Y_N Y PC VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MP2 Y Y_N PC VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MN3 N1 S PC VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN4 Y_N B_N N1 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN5 N2 S_N PC VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN6 Y_N A_N N2 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN7 N3 S_N PC VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN8 Y A N3 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN9 N4 S PC VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN10 Y B N4 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
.ENDS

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

* adb_tap -- double-height well and substrate tap. Hand-written schematic.
* No devices: P+ ties to VSS under both outer rails, an N+ NWell tie to VDD under the middle rail.
.SUBCKT adb_tap VSS VDD
*.PININFO VSS:B VDD:B
.ENDS

* adb_fill_1 -- double-height filler, 1 site(s). Hand-written schematic.
* No devices: rails, NWell band and phase tracks only, to keep rows continuous.
.SUBCKT adb_fill_1 VSS VDD
*.PININFO VSS:B VDD:B
.ENDS

* adb_fill_2 -- double-height filler, 2 site(s). Hand-written schematic.
* No devices: rails, NWell band and phase tracks only, to keep rows continuous.
.SUBCKT adb_fill_2 VSS VDD
*.PININFO VSS:B VDD:B
.ENDS

* adb_fill_4 -- double-height filler, 4 site(s). Hand-written schematic.
* No devices: rails, NWell band and phase tracks only, to keep rows continuous.
.SUBCKT adb_fill_4 VSS VDD
*.PININFO VSS:B VDD:B
.ENDS

* adb_decap_4 -- double-height decoupling capacitor between VDD and VSS, 4 sites. Hand-written.
* VDD is only the N-well bias in this library (no cell draws current from it), so the decap mostly
* steadies the well against the power clocks' capacitive coupling through the PMOS junctions.
* MOS capacitors with long gates (L = 0.62 um: all the cell width leaves after the source/drain
* contacts) for the most capacitance per area at 1.2 V:
*   MP1  PMOS in the latch PMOS zone, gate on VSS, source/drain and bulk on VDD, W = 1.00 um
*   MN1  NMOS in the upper half, gate on VDD, source/drain and bulk on VSS, W = 2.21 um
.SUBCKT adb_decap_4 VSS VDD
*.PININFO VSS:B VDD:B
MP1 VDD VSS VDD VDD sg13_lv_pmos m=1 w=1.00u l=0.62u ng=1
MN1 VSS VDD VSS VSS sg13_lv_nmos m=1 w=2.21u l=0.62u ng=1
.ENDS

* adb_decap_8 -- double-height decoupling capacitor between VDD and VSS, 8 sites. Hand-written.
* VDD is only the N-well bias in this library (no cell draws current from it), so the decap mostly
* steadies the well against the power clocks' capacitive coupling through the PMOS junctions.
* MOS capacitors with long gates (L = 2.54 um: all the cell width leaves after the source/drain
* contacts) for the most capacitance per area at 1.2 V:
*   MP1  PMOS in the latch PMOS zone, gate on VSS, source/drain and bulk on VDD, W = 1.00 um
*   MN1  NMOS in the upper half, gate on VDD, source/drain and bulk on VSS, W = 2.21 um
.SUBCKT adb_decap_8 VSS VDD
*.PININFO VSS:B VDD:B
MP1 VDD VSS VDD VDD sg13_lv_pmos m=1 w=1.00u l=2.54u ng=1
MN1 VSS VDD VSS VSS sg13_lv_nmos m=1 w=2.21u l=2.54u ng=1
.ENDS

* pcg_drv -- 90-degree shifter driver of the four-phase power-clock generator (issue 4).
* Hand-written schematic (never extracted).
*
* Circuit: one CMOS inverter. IN is the next phase line PC(k+1), OUT drives the external inductor L
* into phase line PC(k) (bargagli-stoffi_resonant-90deg-shifter-generator.txt lines 38, 66).
* pMOS W/L is ten times the nMOS W/L as in the source design (line 66: it lowers the channel loss
* of the pull-up, which carries the inductor current while the line sits clamped at VDD).
*
* Sizes (sg13_lv, 1.2 V; chosen by flow/pcg/sweep.py, reports/generator.md and generator-sweep.csv):
*   MN1 W/L = 0.30/0.13 um (W/L 2.3), MP1 W/L = 3.00/0.13 um (W/L 23.1, ten times).
*   Currents: the driver carries the inductor current, about 30 uA peak in the ring (set by the tank,
*   VDD/sqrt(L/Ce), not by the driver), through about 2.5 kOhm (MN1) / 0.7 kOhm (MP1) on-resistance
*   at |Vgs| = 1.2 V, 50 mV Vds. At its DC point (IN = OUT = 0.70 V) it draws about 12 uA straight
*   through (Vtn + |Vtp| = 0.88 V < VDD): that crossover current is why it is not wider.
*   Minimum L because sg13_lv thresholds fall with L (halo implants: Vtn 0.46 V at 0.13 um, 0.29 V at
*   0.5 um), and a higher threshold shortens the crossover window; longer or wider drivers lost
*   efficiency in the sweep, narrower ones too (channel loss).
*   Layout: MN1 one finger; MP1 two fingers of 1.50 um (ng=2 when drawn; W total unchanged).
*   Layout as drawn (src/cells/cmos.rs, docs/cmos.md): single-height CoreSite row cell, 4.80 x 3.78
*   um, its own ties like a kit cell. The 1.50 um PMOS fingers need the NWell deeper than the row's
*   standard edge, so a deeper well is drawn around them only, and an empty column pair at each end
*   keeps it NW.b / 2 inside the cell (two drivers one site apart leave no NWell notch).
.SUBCKT pcg_drv IN OUT VDD VSS
*.PININFO IN:I OUT:O VDD:B VSS:B
MN1 OUT IN VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MP1 OUT IN VDD VDD sg13_lv_pmos m=1 w=3.00u l=0.13u ng=1
.ENDS

* pcg_drv_hv -- 90-degree shifter driver of the four-phase power-clock generator with thick-oxide
* (high-VT) devices (issue 13 item 1). Hand-written schematic (never extracted).
*
* Circuit: one CMOS inverter, as pcg_drv (IN = the next phase line PC(k+1), OUT drives the external
* inductor into PC(k)), built from sg13_hv_nmos / sg13_hv_pmos at VDD = 1.2 V. Why: the paper's
* high-VT lever (bargagli-stoffi_resonant-90deg-shifter-generator.txt lines 74-76 and 93: a higher
* threshold gave higher efficiency and robustness). The hv thresholds (about 0.6 V each at 1.2 V)
* add up to about VDD, so the inverter draws almost no crossover current while IN passes through
* mid-swing; pcg_drv's lv pair (0.46 + 0.42 V) draws 12 uA straight through at its DC point.
*
* Sizes (chosen by flow/pcg/sweep_hv.py, reports/generator-hv-sweep.csv, ring with pcg_clamp_ref at
* its references VDD - 0.20 / 0.15 V, typ):
*   MN1 W/L = 6.56/0.45 um (16 fingers of 0.41 um), MP1 W/L = 59.00/0.45 um (100 fingers of 0.59 um).
*   The drawn frame fixes the finger: the ThickGateOx rules (TGO.b from the ties, TGO.e/2 from the
*   row edge, TGO.c around the gates) and NW.c1 / NW.d1 = 0.62 um leave 0.41 um of nMOS and 0.59 um
*   of pMOS per finger in the 3.78 um row; L = 0.45 um is the hv nMOS minimum (Gat.a3) and one
*   poly line serves both rows, so the pMOS has it too (its own minimum is 0.40 um, Gat.a4).
*   Wider is better while the channel loss of the inductor current (~34 uA peak) falls faster than
*   the gate capacitance the driver puts on the previous phase line grows: at typ the sweep measured
*   8.99 % (n 2 / p 100 fingers), 10.68 % (8/100), 10.98 % (16/100), 11.05 % (32/100); 10.93 % (16/64),
*   10.79 % (16/150). 32/100 is within the sweep's 0.1 %-point resolution of 16/100 and twice the
*   nMOS; 150 pMOS fingers lose. Small drivers (n <= 4 with p <= 16, 2 with p <= 64) do not oscillate.
*   The clamp references stay those of the lv ring (one pcg_clamp_ref and one reference pair for both
*   drivers): larger offsets measured up to 0.1 %-point more, but break the clamp's DC limit (standing
*   current inside the rails) at slow.
*   Layout (src/cells/cmos.rs, thick-oxide frame): a single-height CoreSite row cell 98.88 x 3.78 um,
*   its own ties; node columns alternate rail and OUT; the first 16 gate columns hold both devices,
*   the other 84 the pMOS only; one ThickGateOx rectangle over the devices, an empty column pair at
*   each end keeps it TGO.e / 2 inside the cell. The kit's LVS combines the parallel fingers.
.SUBCKT pcg_drv_hv IN OUT VDD VSS
*.PININFO IN:I OUT:O VDD:B VSS:B
MN1 OUT IN VSS VSS sg13_hv_nmos m=1 w=6.56u l=0.45u ng=1
MP1 OUT IN VDD VDD sg13_hv_pmos m=1 w=59.00u l=0.45u ng=1
.ENDS

* pcg_start -- start-up cell of the four-phase power-clock generator (issue 13 item 3).
* Hand-written schematic (never extracted). PH goes to phase line PC0; one cell per generator.
*
* Why: four drivers in a ring are also a latch (DC loop gain far above 1), and from a supply ramp
* the ring settles in it (PC0..PC3 = 0 1 0 1 or 1 0 1 0) and never oscillates (reports/generator.md).
* The transient that does start it (.ic v(pc0)=VDD) is the latch with one line flipped and no
* inductor current. This cell makes that state on silicon: while the supply ramps and for a while
* after, HOLD (MH) keeps PC0 at VSS, which picks the latch 0 1 0 1 (a consistent state: no driver
* fights it, no inductor current builds); then MH lets go and KICK (MK) pulls PC0 to VDD for a few
* ns: PC0 flipped, the inductor currents still near zero, and the ring runs as from the .ic.
* Measured with ideal HOLD/KICK signals: every kick from 2 to 60 ns started both drivers at typ,
* slow and fast; without the cell every ring latched (tests/checks/generator.py).
*
* Circuit (every device L = 0.50 um, sizes from flow/pcg simulations of this cell from a 1 us ramp):
*   timer  MR1..MR100: a series PMOS stack from VDD to X (0.40 um each, gates on A2, low until the
*          release), 125 squares of channel; MC1: NMOS capacitor on X (100 fingers x 0.90 um,
*          about 0.6 pF). With the 0.5 pF test load on PH the release (A3 falls) came at 1.43 /
*          1.73 / 2.23 us after the ramp started (fast / typ / slow).
*   MF     PMOS from VDD to X, gate A1: once X passes INV1's threshold, A1 falls and MF pulls X to
*          VDD (positive feedback: without it X stalled at the threshold when A2 cut the stack off).
*          After start-up X stays at VDD, A1 low, A2 high, A3 low: the stack, MH and MK are off, no
*          static current but leakage.
*   INV1, INV2  X -> A1 -> A2;  INV3  A2 -> A3 = HOLD.
*   D      D1 = A2 inverted and late: six series 0.30 um fingers each side, loaded by a 12 um NMOS
*          capacitor (MCD); it falls 4.7 / 7.0 / 13 ns (fast / typ / slow) after A2 rises.
*   NAND   KICKB = NAND(A2, D1): low from A2's rise until D1 falls, the kick pulse.
*   MH     2.00 um NMOS, PH to VSS, gate A3: holds PC0 low against the ring's own start.
*   MK     4.00 um PMOS, PH to VDD, gate KICKB: pulls PC0 (0.5 pF line) to VDD within the pulse.
* After start-up PH's overshoot beyond the rails (about 0.24 V) leaks a few nA through MH and MK
* (they act as very weak clamps).
* Limits: the timer is an RC from the ramp, so it is made for ramps of about 1 us; a much slower
* ramp lets X follow VDD and the hold ends before the supply is up (it is not a level detector).
* Layout (src/cells/cmos.rs): a single-height CoreSite row cell; the timer's capacitor fingers sit
* under its resistor fingers (split gates X / A2); the kit's LVS combines the parallel fingers.
.SUBCKT pcg_start PH VDD VSS
*.PININFO PH:B VDD:B VSS:B
MR1 r1 A2 VDD VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR2 r2 A2 r1 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR3 r3 A2 r2 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR4 r4 A2 r3 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR5 r5 A2 r4 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR6 r6 A2 r5 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR7 r7 A2 r6 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR8 r8 A2 r7 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR9 r9 A2 r8 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR10 r10 A2 r9 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR11 r11 A2 r10 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR12 r12 A2 r11 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR13 r13 A2 r12 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR14 r14 A2 r13 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR15 r15 A2 r14 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR16 r16 A2 r15 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR17 r17 A2 r16 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR18 r18 A2 r17 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR19 r19 A2 r18 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR20 r20 A2 r19 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR21 r21 A2 r20 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR22 r22 A2 r21 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR23 r23 A2 r22 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR24 r24 A2 r23 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR25 r25 A2 r24 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR26 r26 A2 r25 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR27 r27 A2 r26 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR28 r28 A2 r27 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR29 r29 A2 r28 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR30 r30 A2 r29 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR31 r31 A2 r30 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR32 r32 A2 r31 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR33 r33 A2 r32 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR34 r34 A2 r33 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR35 r35 A2 r34 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR36 r36 A2 r35 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR37 r37 A2 r36 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR38 r38 A2 r37 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR39 r39 A2 r38 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR40 r40 A2 r39 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR41 r41 A2 r40 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR42 r42 A2 r41 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR43 r43 A2 r42 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR44 r44 A2 r43 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR45 r45 A2 r44 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR46 r46 A2 r45 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR47 r47 A2 r46 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR48 r48 A2 r47 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR49 r49 A2 r48 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR50 r50 A2 r49 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR51 r51 A2 r50 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR52 r52 A2 r51 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR53 r53 A2 r52 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR54 r54 A2 r53 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR55 r55 A2 r54 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR56 r56 A2 r55 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR57 r57 A2 r56 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR58 r58 A2 r57 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR59 r59 A2 r58 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR60 r60 A2 r59 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR61 r61 A2 r60 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR62 r62 A2 r61 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR63 r63 A2 r62 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR64 r64 A2 r63 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR65 r65 A2 r64 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR66 r66 A2 r65 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR67 r67 A2 r66 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR68 r68 A2 r67 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR69 r69 A2 r68 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR70 r70 A2 r69 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR71 r71 A2 r70 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR72 r72 A2 r71 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR73 r73 A2 r72 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR74 r74 A2 r73 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR75 r75 A2 r74 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR76 r76 A2 r75 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR77 r77 A2 r76 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR78 r78 A2 r77 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR79 r79 A2 r78 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR80 r80 A2 r79 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR81 r81 A2 r80 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR82 r82 A2 r81 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR83 r83 A2 r82 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR84 r84 A2 r83 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR85 r85 A2 r84 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR86 r86 A2 r85 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR87 r87 A2 r86 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR88 r88 A2 r87 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR89 r89 A2 r88 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR90 r90 A2 r89 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR91 r91 A2 r90 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR92 r92 A2 r91 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR93 r93 A2 r92 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR94 r94 A2 r93 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR95 r95 A2 r94 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR96 r96 A2 r95 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR97 r97 A2 r96 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR98 r98 A2 r97 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR99 r99 A2 r98 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR100 X A2 r99 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MC1 VSS X VSS VSS sg13_lv_nmos m=1 w=90.00u l=0.50u ng=1
MF X A1 VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.50u ng=1
MN1 A1 X VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.50u ng=1
MP1 A1 X VDD VDD sg13_lv_pmos m=1 w=0.79u l=0.50u ng=1
MN2 A2 A1 VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.50u ng=1
MP2 A2 A1 VDD VDD sg13_lv_pmos m=1 w=0.79u l=0.50u ng=1
MDN1 dn1 A2 VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.50u ng=1
MDP1 dp1 A2 VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.50u ng=1
MDN2 dn2 A2 dn1 VSS sg13_lv_nmos m=1 w=0.30u l=0.50u ng=1
MDP2 dp2 A2 dp1 VDD sg13_lv_pmos m=1 w=0.30u l=0.50u ng=1
MDN3 dn3 A2 dn2 VSS sg13_lv_nmos m=1 w=0.30u l=0.50u ng=1
MDP3 dp3 A2 dp2 VDD sg13_lv_pmos m=1 w=0.30u l=0.50u ng=1
MDN4 dn4 A2 dn3 VSS sg13_lv_nmos m=1 w=0.30u l=0.50u ng=1
MDP4 dp4 A2 dp3 VDD sg13_lv_pmos m=1 w=0.30u l=0.50u ng=1
MDN5 dn5 A2 dn4 VSS sg13_lv_nmos m=1 w=0.30u l=0.50u ng=1
MDP5 dp5 A2 dp4 VDD sg13_lv_pmos m=1 w=0.30u l=0.50u ng=1
MDN6 D1 A2 dn5 VSS sg13_lv_nmos m=1 w=0.30u l=0.50u ng=1
MDP6 D1 A2 dp5 VDD sg13_lv_pmos m=1 w=0.30u l=0.50u ng=1
MCD VSS D1 VSS VSS sg13_lv_nmos m=1 w=12.00u l=0.50u ng=1
MNA KICKB A2 na VSS sg13_lv_nmos m=1 w=0.42u l=0.50u ng=1
MNB na D1 VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.50u ng=1
MPA KICKB A2 VDD VDD sg13_lv_pmos m=1 w=0.79u l=0.50u ng=1
MPB KICKB D1 VDD VDD sg13_lv_pmos m=1 w=0.79u l=0.50u ng=1
MN3 A3 A2 VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.50u ng=1
MP3 A3 A2 VDD VDD sg13_lv_pmos m=1 w=0.79u l=0.50u ng=1
MH PH A3 VSS VSS sg13_lv_nmos m=1 w=2.00u l=0.50u ng=1
MK PH KICKB VDD VDD sg13_lv_pmos m=1 w=4.00u l=0.50u ng=1
.ENDS

* pcg_x2_hv -- core of the two-phase LC power-clock generator (issue 13, exploration of the issue's
* item 2). Hand-written schematic (never extracted).
*
* Circuit: two cross-coupled CMOS inverters with thick-oxide (sg13_hv) devices at VDD = 1.2 V between
* the two phase lines PA and PB; one external inductor (with its ESR and the pads) joins PA and PB,
* and the two phases' loads and the inductor form one tank. The pair switches each line to a rail only
* when the line is already near it, and the swing is the rails: the drive follows the load with no
* window rail, bias or reference; everything comes from VDD. One pcg_start on PA starts it from a
* supply ramp (without it the symmetric pair has no reason to leave its DC point in a simulation).
*
* Sizes (flow/pcg/sweep_lc.py, reports/generator-lc-sweep.csv): the weakest pair that still starts
* measured best (the pair's crossover and channel loss fall faster than its drive is needed): hv
* 0.41/0.59 um with 0.90 um of channel, against 0.45 um and wider pairs. Each device here is two
* series fingers of 0.45 um (MN1A/MN1B ...), the drawn form of 0.90 um: one gate between 0.48 um node
* columns holds at most about 0.58 um. The sweep runs this CDL as its "cell" point.
* Layout (src/cells/cmos.rs, thick-oxide frame): columns "- - PA PB n1/p1 PB VSS/VDD PA n2/p2 PA PB - -".
.SUBCKT pcg_x2_hv PA PB VDD VSS
*.PININFO PA:B PB:B VDD:B VSS:B
MN1A PA PB n1 VSS sg13_hv_nmos m=1 w=0.41u l=0.45u ng=1
MN1B n1 PB VSS VSS sg13_hv_nmos m=1 w=0.41u l=0.45u ng=1
MP1A PA PB p1 VDD sg13_hv_pmos m=1 w=0.59u l=0.45u ng=1
MP1B p1 PB VDD VDD sg13_hv_pmos m=1 w=0.59u l=0.45u ng=1
MN2A PB PA n2 VSS sg13_hv_nmos m=1 w=0.41u l=0.45u ng=1
MN2B n2 PA VSS VSS sg13_hv_nmos m=1 w=0.41u l=0.45u ng=1
MP2A PB PA p2 VDD sg13_hv_pmos m=1 w=0.59u l=0.45u ng=1
MP2B p2 PA VDD VDD sg13_hv_pmos m=1 w=0.59u l=0.45u ng=1
.ENDS

* pcg_clamp_gs -- amplitude clamp of one phase line, gates tied to sources (issue 4).
* Hand-written schematic (never extracted).
*
* Circuit: the paper's first MOSFET replacement of the Schottky diodes
* (bargagli-stoffi_resonant-90deg-shifter-generator.txt line 97): MP1 between PH and VDD with its
* gate on VDD, MN1 between PH and VSS with its gate on VSS. Both are off while PH stays inside the
* rails; above VDD (below VSS) PH becomes the source and the device conducts as a diode-connected
* MOSFET once PH passes the rail by about a threshold, returning the charge to VDD (VSS).
*
* Sizes (sg13_lv, 1.2 V; chosen by flow/pcg/sweep.py, reports/generator.md):
*   MP1, MN1 W/L = 16.00/0.30 um. The clamps take the whole inductor current, about 30 uA peak,
*   while the line is held at a rail; the DC test asks for 35 uA within 0.5 V beyond each rail and
*   less than VDD/(2 Re) = 0.3 uA inside the rails. L = 0.30 um: lower threshold than 0.13 um (halo),
*   so less overshoot for the same width. 16 um is the widest swept: 8 -> 16 um gained about
*   0.1 %-point of efficiency (the clamp's drop is set by its subthreshold slope, not its width).
*   Bulks on VDD/VSS: PH above VDD also forward-biases MP1's drain-well junction, which helps.
*   Layout: each device 8 fingers of 2.00 um.
*   Layout as drawn (src/cells/cmos.rs, docs/cmos.md): a single-height CoreSite row cell, 20.16 x
*   3.78 um, with its own ties; a 3.78 um row holds 0.80 um devices with the gate-contact channel
*   between them, so each device is 20 fingers of 0.80 um (W total 16.00 um unchanged; the kit's
*   LVS combines the parallel fingers), node columns alternating rail and PH, PH joined in Metal1.
.SUBCKT pcg_clamp_gs PH VDD VSS
*.PININFO PH:B VDD:B VSS:B
MP1 PH VDD VDD VDD sg13_lv_pmos m=1 w=16.00u l=0.30u ng=1
MN1 PH VSS VSS VSS sg13_lv_nmos m=1 w=16.00u l=0.30u ng=1
.ENDS

* pcg_clamp_ref -- amplitude clamp of one phase line with gates biased by two references (issue 4).
* Hand-written schematic (never extracted).
*
* Circuit: MP1 between PH and VDD, MN1 between PH and VSS, as in pcg_clamp_gs, but the gates sit on
* VREFP and VREFN instead of the rails. With VREFP = VDD - 0.20 V and VREFN = VSS + 0.15 V the gate
* already has 0.20 / 0.15 V of the ~0.42 / 0.46 V threshold, so the clamp conducts at a smaller
* overshoot and returns the charge to VDD / VSS. The references carry gate current only (no DC
* load), so a divider or replica can make them. The paper's second variant (line 97) puts the
* sources of low-VT devices on its references (1.3 / 0.5 V at 1.8 V); that reading sends the clamp
* current into the references, and measured worse here (generator-sweep.csv, stage S3c).
*
* Sizes (sg13_lv, 1.2 V; chosen by flow/pcg/sweep.py, reports/generator.md):
*   MP1, MN1 W/L = 16.00/0.13 um. Same currents as pcg_clamp_gs (about 30 uA peak, 35 uA asked within
*   0.3 V beyond each rail). The bias trades standing current inside the rails (subthreshold,
*   VDD -> PH -> VSS) against overshoot: the DC test keeps it under VDD/(2 Re) at typ and slow;
*   MN1 gets the smaller offset because its leakage at Vds ~ VDD is the larger (measured).
*   32 um was swept too and measured lower efficiency.
*   Layout: each device 8 fingers of 2.00 um.
*   Layout as drawn (src/cells/cmos.rs, docs/cmos.md): a single-height CoreSite row cell, 20.16 x
*   3.78 um, with its own ties; a 3.78 um row holds 0.80 um devices with the gate-contact channel
*   between them, so each device is 20 fingers of 0.80 um (W total 16.00 um unchanged; the kit's
*   LVS combines the parallel fingers), node columns alternating rail and PH, PH joined in Metal1.
.SUBCKT pcg_clamp_ref PH VREFP VREFN VDD VSS
*.PININFO PH:B VREFP:I VREFN:I VDD:B VSS:B
MP1 PH VREFP VDD VDD sg13_lv_pmos m=1 w=16.00u l=0.13u ng=1
MN1 PH VREFN VSS VSS sg13_lv_nmos m=1 w=16.00u l=0.13u ng=1
.ENDS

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

* if_sense -- adiabatic-to-CMOS sense latch, single-height CMOS row cell (issue 6).
* Hand-written schematic (never extracted).
*
* Function: captures a dual-rail adiabatic pair A / A_N into a static CMOS output Q while EN is
* high (EN is meant to be high during the pair's hold phase):
*   S_n = NAND2(A, EN), R_n = NAND2(A_N, EN)    input gates
*   Q = NAND2(S_n, QB), QB = NAND2(R_n, Q)       set/reset latch
* EN high and A = 1 (A_N = 0): Q = 1; A_N = 1: Q = 0. Q holds while EN is low, and also while both
* rails are at 0 (the adiabatic pair's wait and recover phases), so EN may stay high throughout if
* the pair is guaranteed to be 0/0 outside its hold phase. A = A_N = 1 is not a legal pair.
* The inputs are gates only: the cell loads the adiabatic pair with 2 x 1.2 fF-scale gates per rail
* and draws no current from the power clock.
* 16 transistors.
*
* Sizes (1.2 V sg13_lv, L = 0.13 um): NMOS W = 0.42 um, PMOS W = 0.79 um, the template's four-track
* widths (docs/cmos.md). The NAND input switches as soon as the rail passes the NMOS threshold
* (about 0.46 V), early in the adiabatic ramp.
.SUBCKT if_sense A A_N EN Q VDD VSS
*.PININFO A:I A_N:I EN:I Q:O VDD:B VSS:B
* S_n = NAND2(A, EN)
MN1 S_n A m1 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN2 m1 EN VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP1 S_n A VDD VDD sg13_lv_pmos m=1 w=0.79u l=0.13u ng=1
MP2 S_n EN VDD VDD sg13_lv_pmos m=1 w=0.79u l=0.13u ng=1
* R_n = NAND2(A_N, EN)
MN3 m2 EN VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN4 R_n A_N m2 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP3 R_n EN VDD VDD sg13_lv_pmos m=1 w=0.79u l=0.13u ng=1
MP4 R_n A_N VDD VDD sg13_lv_pmos m=1 w=0.79u l=0.13u ng=1
* Q = NAND2(S_n, QB)
MN5 Q S_n m3 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN6 m3 QB VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP5 Q S_n VDD VDD sg13_lv_pmos m=1 w=0.79u l=0.13u ng=1
MP6 Q QB VDD VDD sg13_lv_pmos m=1 w=0.79u l=0.13u ng=1
* QB = NAND2(R_n, Q)
MN7 m4 Q VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN8 QB R_n m4 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP7 QB Q VDD VDD sg13_lv_pmos m=1 w=0.79u l=0.13u ng=1
MP8 QB R_n VDD VDD sg13_lv_pmos m=1 w=0.79u l=0.13u ng=1
.ENDS

* cmos_icg -- integrated clock gate, single-height CMOS row cell (issue 6).
* Hand-written schematic (never extracted).
*
* Function: GCLK = CLK & EN, where EN is GATE latched while CLK is low (transparent-low latch, closes
* as CLK rises). While CLK is high the latch is opaque, so a change of GATE cannot cut or start a
* GCLK pulse: GCLK has no glitch as long as GATE meets setup before the rising CLK edge.
*   INV1   CLK -> CLKB
*   latch  transmission gate GATE -> X while CLK = 0 (MN4 gate CLKB, MP2 gate CLK); INV2 X -> QN;
*          clocked inverter QN -> X enabled while CLK = 1 (MN3 gate CLK, MP3 gate CLKB)
*   NOR2   GCLK = NOR(QN, CLKB) = X & CLK
* 14 transistors.
*
* Sizes (1.2 V sg13_lv, L = 0.13 um everywhere): NMOS W = 0.42 um, PMOS W = 0.79 um (about 1.9 x
* for the hole mobility). These are the widths at which the single-height template's channel holds
* four Metal1 tracks between the rows (docs/cmos.md); the cell drives local clock loads of a few
* gates (the issue's interface use), not a clock tree.
* Layout (src/cells/cmos.rs): the latch's transmission gate and clocked inverter sit on interleaved
* columns, so CLK and CLKB each form one poly line across both rows (no crossed gates).
.SUBCKT cmos_icg CLK GATE GCLK VDD VSS
*.PININFO CLK:I GATE:I GCLK:O VDD:B VSS:B
* INV2: X -> QN
MN1 QN X VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP1 QN X VDD VDD sg13_lv_pmos m=1 w=0.79u l=0.13u ng=1
* latch: clocked inverter QN -> X (CLK = 1) and transmission gate GATE -> X (CLK = 0)
MN2 m1 QN VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN3 X CLK m1 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN4 GATE CLKB X VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP2 X CLK GATE VDD sg13_lv_pmos m=1 w=0.79u l=0.13u ng=1
MP3 X CLKB m2 VDD sg13_lv_pmos m=1 w=0.79u l=0.13u ng=1
MP4 m2 QN VDD VDD sg13_lv_pmos m=1 w=0.79u l=0.13u ng=1
* INV1: CLK -> CLKB
MN5 CLKB CLK VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP5 CLKB CLK VDD VDD sg13_lv_pmos m=1 w=0.79u l=0.13u ng=1
* NOR2(QN, CLKB) -> GCLK
MN6 GCLK QN VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN7 GCLK CLKB VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP6 m3 QN VDD VDD sg13_lv_pmos m=1 w=0.79u l=0.13u ng=1
MP7 GCLK CLKB m3 VDD sg13_lv_pmos m=1 w=0.79u l=0.13u ng=1
.ENDS

* cmos_clkmux2 -- glitch-aware 2:1 clock multiplexer, single-height CMOS row cell (issue 6).
* Hand-written schematic (never extracted).
*
* Function: X = SL ? A1 : A0, where SL is the select S latched while both clocks are low:
*   NOR2   E = NOR(A0, A1) (high only while A0 = A1 = 0); INV E -> EB
*   latch  transmission gate S -> SL while E = 1 (MN4 gate E, MP2 gate EB); INV2 SL -> SLN;
*          clocked inverter SLN -> SL enabled while E = 0 (MN3 gate EB, MP3 gate E)
*   output X = NAND(NAND(A0, SLN), NAND(A1, SL))
* Behaviour: the selection can change only while both inputs are low, when the output is low
* whichever input it shows; so switching never cuts a high pulse short or makes a runt pulse: X
* simply continues with the next rising edge of the newly selected clock. Limits (stated, not
* hidden): S must be stable a setup time before the first rising edge that ends a both-low window
* (a change racing that edge can still produce a short pulse, as with any single-latch design),
* and if the two clocks are never low together the selection does not change. Every high pulse of
* X is a whole pulse of A0 or A1; the low gap at a switch is the inputs' own gap between the old
* clock's fall and the new clock's next rise, which unrelated clocks can make short (0.16 ns seen
* in build/cmos_sim). The two-latch design has the same property; a mux that guarantees a full
* low phase needs edge-triggered enables (about twice the transistors). This replaces the
* cross-coupled two-latch design suggested in issue 6 (about 40 transistors), which needs more
* channel tracks than the single-height template holds (docs/cmos.md).
* 26 transistors.
*
* Sizes (1.2 V sg13_lv, L = 0.13 um): NMOS W = 0.42 um, PMOS W = 0.79 um, the template's four-track
* widths (docs/cmos.md).
.SUBCKT cmos_clkmux2 A0 A1 S X VDD VSS
*.PININFO A0:I A1:I S:I X:O VDD:B VSS:B
* INV: E -> EB
MN1 EB E VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP1 EB E VDD VDD sg13_lv_pmos m=1 w=0.79u l=0.13u ng=1
* latch: clocked inverter SLN -> SL (E = 0) and transmission gate S -> SL (E = 1)
MN2 m1 SLN VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN3 SL EB m1 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN4 S E SL VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP2 SL EB S VDD sg13_lv_pmos m=1 w=0.79u l=0.13u ng=1
MP3 SL E m2 VDD sg13_lv_pmos m=1 w=0.79u l=0.13u ng=1
MP4 m2 SLN VDD VDD sg13_lv_pmos m=1 w=0.79u l=0.13u ng=1
* INV2: SL -> SLN
MN5 SLN SL VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP5 SLN SL VDD VDD sg13_lv_pmos m=1 w=0.79u l=0.13u ng=1
* NOR2(A0, A1) -> E
MN6 E A1 VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN7 E A0 VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP6 E A1 m3 VDD sg13_lv_pmos m=1 w=0.79u l=0.13u ng=1
MP7 m3 A0 VDD VDD sg13_lv_pmos m=1 w=0.79u l=0.13u ng=1
* N1 = NAND2(A0, SLN)
MN8 m5 SLN VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN9 N1 A0 m5 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP8 N1 SLN VDD VDD sg13_lv_pmos m=1 w=0.79u l=0.13u ng=1
MP9 N1 A0 VDD VDD sg13_lv_pmos m=1 w=0.79u l=0.13u ng=1
* N2 = NAND2(A1, SL)
MN10 N2 A1 m6 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN11 m6 SL VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP10 N2 A1 VDD VDD sg13_lv_pmos m=1 w=0.79u l=0.13u ng=1
MP11 N2 SL VDD VDD sg13_lv_pmos m=1 w=0.79u l=0.13u ng=1
* X = NAND2(N1, N2)
MN12 m7 N2 VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN13 X N1 m7 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP12 X N2 VDD VDD sg13_lv_pmos m=1 w=0.79u l=0.13u ng=1
MP13 X N1 VDD VDD sg13_lv_pmos m=1 w=0.79u l=0.13u ng=1
.ENDS
