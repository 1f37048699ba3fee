# Two-phase sinusoidal PFAL in SG13G2 (issue 14)

The paper: ../shared/refs/jain_sinusoidal-power-clock-pfal.txt ("2Phase-PFAL"). Its claims, redone
in this kit and compared, not held to. **Result in one line: the cells are drawn and kit-clean, but
neither the MT version nor conventional PFAL evaluates correctly on two sinusoidal clocks at 10 MHz
in sg13_lv at 1.2 V in the paper's own set-up; the short-circuit charge to ground of conventional
PFAL is shown and MT removes it, at about 3.6x the energy per cycle. The frequency, load and
multi-stage (Tables 2, 3) comparisons were not completed (below, and reports/unmet.md).**

## What was built

| item | where | state |
|---|---|---|
| pfal2_buf_x1, pfal2_inv_x1, pfal2_and2_x1, pfal2_or2_x1, pfal2_xor2_x1 | src/cells/pfal2.rs, cdl/pfal2_*.cdl | drawn by the family generator plus MT; kit DRC 0 and LVS match between two adb_tap (all five); kit DRC 0 in an abutment array with pfal_buf_x1, ecrl_buf_x1, fills, decap and tap (100/100 ordered pairs, 4x3 blocks); Magic extraction matches the CDL (netgen: circuits match uniquely) |
| two-phase template | docs/template.md, "Two-phase cells" | CLK on tracks PC0/PC3, CLKBAR on PC1/PC2, a PCB strap beside PC, tap/fill/decap reused |
| functions | cdl/functions.json, `two_phase_cells` | a table of their own, so the four-phase characterisation (which reads `cells`) does not take these cells |
| bench | flow/two_phase/bench.py | Eq. (4) clocks, the paper's standardised set-up, function, energy and ground charge per cycle |
| planted fault | tests/cases/two_phase/mt_gate_source_swapped.toml | MT's gate and source exchanged in the extracted netlist of pfal2_buf_x1 |

The MT transistor (Section 3.1, line 83): gate on the cell's own clock PC, source on the
complementary clock PCB. The paper's Fig. 4 is not in the text copy; its drain is taken as the
common source of the latch NMOS, which in PFAL is VSS (the only node where "the direct path
formation between power clock and ground" of line 83 can be broken by one device). Sizes: the PFAL
x1 sizes (latch NMOS 0.50, latch PMOS 1.00, evaluation 0.42 um) and MT 0.74 um (cdl/pfal2_buf_x1.cdl
says why), so that PFAL against 2Phase-PFAL is a comparison of MT alone.

## Set-up

Clocks of Eq. (4) (line 63), CLK = VDD/2 + VDD/2 sin(wt - 90 deg) and CLKBAR its complement; one
datum per clock cycle per stage (the data's own frequency is then F_CLK/2, Table 1 line 99). The
standardised set-up of line 110: ideal dual-rail inputs (humps of the CLKBAR shape) -> stage 1
(x1 buffer, CLK) -> stage 2 (x1 buffer, CLKBAR) -> DUT (CLK) -> one x1 buffer (CLKBAR); stages,
DUT and load are the family's extracted cells (Magic 8.3.629, C only, models pre_layout=0). The
DUT alone is on its own copies of CLK and CLKBAR, its own well supply and its own ground (a 0 V
source), so its energy per cycle (what its two clocks and well supply deliver, net) and the charge
it sinks to ground are its own. "pfal" runs the four-phase library's cells on the same two clocks
(the paper's "conventional PFAL on sinusoidal clocks", line 75). A DUT output is valid when one rail
is above 0.8 VDD and the other below 0.2 VDD at the DUT clock's peak; it must equal the function of
the inputs applied one cycle earlier. ngspice 45, reltol 1e-4, abstol 1e-15, vntol 1e-8, chgtol 1e-18,
maximum step T/500 ("base"; "fine": reltol 5e-5, T/1000).

## Function

| cell | corner, f | cycles right | what the outputs do | energy / cycle | charge to VSS / cycle |
|---|---|---|---|---|---|
| pfal_buf_x1 (conventional PFAL) | typ, 10 MHz | 4 of 7 | evaluates, but misses 3 of the 1s (Y_N wins) | 0.285 fJ | 0.141 fC |
| pfal2_buf_x1 (MT) | typ, 10 MHz | 4 of 7 | Y stuck at 1: right only where the bit is 1 | 1.018 fJ | 0.0000 fC |
| pfal2_inv_x1 (MT) | typ, 10 MHz | FAIL | wrong cycles among 7 | 0.890 fJ | 0.0000 fC |
| pfal2_inv_x1 (MT) | slow, 10 MHz | FAIL | wrong cycles among 7 | 0.783 fJ | 0.0001 fC |
| pfal2_and2_x1 (MT) | typ / slow, 10 MHz | FAIL / FAIL | wrong cycles among 15 | 1.195 / 1.176 fJ | 0.0000 / 0.0002 fC |
| pfal2_or2_x1 (MT) | typ, 10 MHz | FAIL | wrong cycles among 15 | 1.259 fJ | 0.0008 fC |
| pfal2_buf_x1, MT gate and source swapped (planted) | typ, 10 MHz | FAIL | Y stuck at 1, Y_N at 0.48 V | 1.055 fJ | 0.0004 fC |

(Energy of a run whose function fails is what that run took, not a figure of a working gate.)

Why it fails here (from the waveforms of the runs above and of schematic chains of five buffers): on
two sinusoidal clocks a stage's input is the previous stage's output in its hold phase, which falls
from VDD while the stage's own clock rises (the overlap of line 75). The evaluation NMOS therefore
conducts only until CLK is about (VDD - V_TN)/2, 0.4 V here, and the node it pulls up reaches no
more than that. The other rail starts the evaluation at the residue the PMOS leaves at the end of
recovery (about |V_TP| with the body effect of the VDD-biased well, 0.4-0.5 V), and its PMOS is on.
In conventional PFAL the latch NMOS, on ground, discharges that residue as soon as the evaluated
node passes V_TN: a race it wins only sometimes at 1.2 V (4 of 7). With MT the latch NMOS source is
on VG, which MT connects to CLKBAR only when CLK exceeds CLKBAR by V_TN, that is CLK above about
0.8 V, late in the evaluation; before that VG follows the nodes and the latch cannot clamp, and in
the hold phase the low rail follows CLKBAR up (line 85: "node OUT follows the V_CLKBAR") until MT
turns off, leaving both rails near 0.4-0.7 V. The rail with the larger residue wins the next
evaluation, whatever the input. The paper's devices (90 nm PTM, V_TP 0.243 V, line 101) leave a
smaller residue; sg13_lv at 1.2 V does not.

Resizing tried (schematic chains of five, 8 bits, typ unless said): evaluation 0.90 or 1.38 um,
latch PMOS 0.3-2 um, latch NMOS 0.3-1 um, MT 0.3-3 um. At 10 MHz none evaluated correctly. At 1 MHz
evaluation 1.38 um with latch PMOS 0.5 um was right through all five stages at slow (leakage at
125 C wipes the residue over a 1 us cycle) and one error in 29 at typ with PMOS 0.3 um. A cell that
works only where leakage resets it is not a design; the committed cells keep the PFAL sizes.
Drawn and extracted with those sizes (evaluation 1.38 um, PMOS 0.5 um; kit DRC 0 and LVS match,
not committed), pfal2_buf_x1 in the bench above passed at slow 1 MHz (7 of 7 cycles) and failed at
typ 1 MHz (3 of 7 wrong).

## The paper's claims, compared

| claim (paper) | this kit | state |
|---|---|---|
| conventional PFAL on sinusoidal clocks has a clock-to-ground short circuit (lines 75-77) | 0.141 fC per cycle into VSS from pfal_buf_x1 at typ 10 MHz | shown |
| MT removes it (line 83) | 0.0000 fC per cycle into VSS from pfal2_buf_x1 (the latch has no VSS) | removed |
| the MT version dissipates less (Figs. 7, 8, 11, 13) | 1.018 fJ against 0.285 fJ per cycle at typ 10 MHz (3.6x more), both not functional | not reproduced |
| energy vs frequency 10-200 MHz (Fig. 7) | MT version (not functional, Y stuck): 1.018 / 1.686 / 2.042 fJ per cycle at 10 / 100 / 200 MHz typ; base and fine accuracy agree to 0.1 % at 10 and 100 MHz. The conventional runs did not finish before the deadline (the machine ran at load 80-120 on 8 cores) | partly measured, not comparable |
| energy vs load 1-100 fF (Fig. 8) | runs stopped for CPU; not measured | not done |
| Table 2 (3-stage NAND, power x transistors), Table 3 (buffer chain) | not run | not done |

The 0.141 fC to ground is 0.17 fJ at 1.2 V if it all fell through the full clock swing, an upper
bound of the short-circuit share of the conventional cell's 0.285 fJ.

## Tests

tests/checks/two_phase.py was written (the cells drawn, kit DRC/LVS in context, extraction against
the CDL, flow/two_phase/bench.py at typ and slow, the planted swap of MT's gate and source must
fail) but **not committed** (nor left in the tree): the good cells fail the function test, so the test cannot pass, and the
planted fault, which also fails it, is therefore not shown to be caught by it. Kit sign-off and the
abutment array of the pfal2 cells are in test_signoff_all (`make test`) with every other cell.
