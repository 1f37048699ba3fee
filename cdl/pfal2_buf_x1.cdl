* pfal2_buf_x1 -- two-phase sinusoidal PFAL buffer with MT, dual rail, drive x1.  Hand-written schematic
* (never extracted). Y = A, Y_N = A_N. Evaluation network as cdl/pfal_buf_x1.cdl (devices listed from PC to the output).
*
* Two-phase sinusoidal PFAL (2Phase-PFAL): ../shared/refs/jain_sinusoidal-power-clock-pfal.txt,
* Section 3.1 (lines 81-90), the MT transistor of Fig. 4 (line 90) added to PFAL; clocks of Eq. (4)
* (line 63), PC the cell's own clock and PCB its complement; cascaded stages alternate the two.
* MT: gate on PC (the true clock), source on PCB (the complementary clock), drain on VG, the common
* source of the latch NMOS (MN1, MN2), which in PFAL sits on VSS. MT is off while PC is below PCB, so
* the clock-to-ground path of lines 75-77 (evaluation NMOS of the next input -> low output -> latch
* NMOS -> ground, at the end of the hold phase) is open: the latch NMOS has no ground in this cell.
* Latch, evaluation network and PMOS bulks (VDD, well bias only) as in the PFAL cell of the same
* function (cdl/pfal_buf_x1.cdl).
*
* Sizes, resized from the paper's 90 nm PTM (Table 1, line 97: NMOS 135/90, PMOS 600/90, 1.2 V)
* for sg13_lv at 1.2 V (L = 0.13 um, the minimum, for the least gate load):
*   latch NMOS MN1/MN2 W = 0.50 um, latch PMOS MP1/MP2 W = 1.00 um, evaluation W = 0.42 um: the
*     PFAL x1 sizes, kept. sg13_lv's hole mobility makes 2x (not the paper's 4.4x) the PMOS width
*     that matches the NMOS path's resistance, and the evaluation NMOS is the previous stage's load,
*     so it stays at the narrowest strip of the evaluation array (docs/cells.md). Keeping them equal
*     to PFAL's also makes the comparison PFAL vs 2Phase-PFAL (reports/two-phase.md) one of MT alone.
*   MT W = 0.74 um: it carries the discharge of both latch nodes (one at a time) in series with a
*     latch NMOS, so it is wider than the latch NMOS (0.50), and 0.74 is the widest one-finger device
*     that fits the NMOS zone below the NWell band (0.48 + 0.74 + NW.d 0.31 <= 1.65 um).
* Measured (reports/two-phase.md): with these sizes the extracted cells do not evaluate correctly
* on two sinusoidal clocks at 10 MHz (typ, slow) in the paper's set-up: the latch cannot clamp the
* residue of the previous cycle until MT turns on late in the evaluation. In schematic chains,
* evaluation NMOS 1.38 um with a 0.5 um PMOS was right at slow 1 MHz (leakage at 125 C clears the
* residue) and wrong at 10 MHz: no size tried made a robust cell, so the PFAL sizes stay.

.SUBCKT pfal2_buf_x1 A A_N Y Y_N PC PCB VSS VDD
*.PININFO A:I A_N:I Y:O Y_N:O PC:B PCB:B VSS:B VDD:B
MN1 Y_N Y VG VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MN2 Y Y_N VG VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MP1 Y_N Y PC VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MP2 Y Y_N PC VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MN3 Y_N A_N PC VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN4 Y A PC VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MT VG PC PCB VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
.ENDS
