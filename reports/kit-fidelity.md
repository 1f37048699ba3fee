# Kit fidelity: the project's CMOS characteriser on kit cells against the kit's Liberty

`make kit-fidelity` (flow/liberty/kit_fidelity.py): sg13g2_inv_1, sg13g2_dfrbp_1 and sg13g2_lgcp_1
characterised at typ (mos_tt, 1.20 V, 25 C) by the project's characteriser in its next version
(flow/liberty/char2: char.py, cells.py, common.py; benches of these cells in kitcells.py; lib/liberty
is still made by flow/liberty/char.py, see below) from the kit's netlist
(sg13g2_stdcell.spice, schematic), and compared point by point with
ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib (in $PDK_ROOT).
Inputs: driver-shaped (sg13g2_inv_16 from a 10 ps source, capacitor calibrated per pin,
direction and slew; slew 20-80 % at the pin); delays 50-50 % from the pin; ngspice
`.option reltol=1e-05`, ngspice-45. Internal energy per edge: V (Q_VDD + Q_VSS) / 2 -
C_L V^2 / 2 (docs/characterisation.md). Run: 2026-12-16, 532 simulation points, 768 s wall on 8 jobs.

| figure | target | measured | met |
|---|---|---|---|
| delay and transition, median abs error | < 2.0 % | 0.88 % | yes |
| delay and transition, worst abs error | < 5.0 % | 12.88 % | no |
| internal power per cycle (rise + fall), worst abs error | < 10.0 % | 85.8 % (median 6.9 %) | no |
| internal power per edge, median abs difference | (reported) | 0.241 fJ | - |
| input slew at the pin vs the table, worst | (calibration 0.3 %) | 1.08 % | - |

| cell | arc | points | median abs err | worst (table, slew, load: ours vs kit) | power/cycle median | power/cycle worst (ours vs kit) |
|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | CLK->Q | 196 | 1.69 % | -12.88 % (rise_transition at 2.5074 ns, 0.001 pF: 0.0187 vs 0.0215) | 53.5 % | -85.8 % (2.5074 ns, 0.3 pF: 72.228 vs 509.345 fJ) |
| sg13g2_inv_1 | A->Y | 196 | 0.52 % | +4.50 % (fall_transition at 2.5074 ns, 0.001 pF: 0.2113 vs 0.2022) | 3.7 % | +48.3 % (0.3294 ns, 0.3 pF: 3.999 vs 2.697 fJ) |
| sg13g2_lgcp_1 | CLK->GCLK | 196 | 0.79 % | +4.24 % (cell_rise at 2.5074 ns, 0.001 pF: 0.3327 vs 0.3192) | 1.1 % | +8.0 % (0.0966 ns, 0.3 pF: 14.600 vs 13.524 fJ) |

| cell | figure | ours | kit | difference |
|---|---|---|---|---|
| sg13g2_dfrbp_1 | CLK rise_capacitance (pF) | 0.00375 | 0.00297 | +26.2 % |
| sg13g2_dfrbp_1 | leakage !CLK&!D&!RESET_B (pW; kit: mean of 1 state(s)) | 454.29 | 488.10 | -6.9 % |
| sg13g2_inv_1 | A rise_capacitance (pF) | 0.00375 | 0.00292 | +28.4 % |
| sg13g2_inv_1 | A fall_capacitance (pF) | 0.00375 | 0.00282 | +33.1 % |
| sg13g2_inv_1 | leakage !A (pW; kit: mean of 1 state(s)) | 40.66 | 43.54 | -6.6 % |
| sg13g2_inv_1 | leakage A (pW; kit: mean of 1 state(s)) | 79.53 | 82.47 | -3.6 % |
| sg13g2_lgcp_1 | CLK rise_capacitance (pF) | 0.00618 | 0.00498 | +24.1 % |
| sg13g2_lgcp_1 | CLK fall_capacitance (pF) | 0.00611 | 0.00490 | +24.7 % |
| sg13g2_lgcp_1 | leakage !CLK&GATE (pW; kit: mean of 1 state(s)) | 353.09 | 376.58 | -6.2 % |

## What the comparison shows (2026-12-16)

- **Inputs.** With ideal ramps the same comparison gave delays worst -16.7 % and transitions
  -25.7 % (issue 16); with the driver-shaped inputs inv_1 and lgcp_1 are within 4.6 % everywhere
  and the median over all three cells is under 1 %. dfrbp_1's worst point is Q's rise transition
  at the smallest slew and load (17.8 vs 20.1 ps): the output stage's own edge, not the input's
  shape; its other points are within a few %.
- **Energy split.** The kit books per edge V (Q_VDD + Q_VSS) / 2 - C_L V^2 / 2 and leaves the
  related pin's passive energy (the pin toggling with no output change) on that pin: lgcp_1's GCLK
  arc matches per cycle within 7.1 % only with its CLK pin's energy taken off (without it: +110 %).
  inv_1 has no passive state; its per-cycle energy matches (median 3.9 %) except at the largest
  loads, where the kit's figures are lower by about 0.3 % of C_L V^2 / 2 (at 0.3 pF 4.0 vs 2.7 fJ of
  a 432 fJ cycle): consistent with an energy window that ends before the load is fully charged;
  ending ours where the output is within 0.1 % of its rail halves that gap, no more (not used).
  dfrbp_1's Q arcs in the kit grow by 0.72 fJ per fF of load = V^2 / 2: there the kit does not take
  the load's energy off; that split is not matched (per cycle -54 % median).
- **Leakage** includes the gate current of the inputs held high, as the kit's does (at typ a fifth
  to a third of a small cell's total; at 125 C subthreshold current dominates): -3.6 .. -6.9 %.
- **Pin capacitance** (ours: the pin's charge over the whole edge / V, output switching, smallest
  load) is 24-33 % above the kit's; the kit's value lies inside its own range, which spans
  output-load and slew conditions: its measurement window is not known here.
- **Not compared / not built:** setup, hold, min_pulse_width, recovery/removal (the characteriser
  has setup/hold; min_pulse_width and recovery/removal are not built); the slow and fast corners.
- lib/liberty (the project's CMOS cells) is still characterised by flow/liberty/char.py (ideal
  ramps, the older split): regenerating it with char2 is listed in reports/unmet.csv.

