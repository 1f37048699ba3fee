# The adiabatic cells

All logic cells come from one family generator, `src/cells/adiabatic.rs`, driven by a `Spec` per
cell (`src/cells/mod.rs`): which latch, which evaluation network, which widths. Physical cells are
in `src/cells/physical.rs`. The schematic of each cell is hand-written in `cdl/<cell>.cdl`, with the
reasons for its sizes in its header; the generator checks that the CDL's ports equal the layout's
pins, and the kit's LVS checks everything else. Template: docs/template.md.

## Structure of a logic cell

```
 y 7.56  ── VSS rail ───────────────────────────────────────────────
         evaluation network (upper half, NMOS only): one vertical strip per series branch,
         gates as horizontal poly lines at one or two levels, contacts and Metal2 input pins
         in the gaps beside the strips, output bars (Metal1) to the Y_N / Y spines
 y 4.57  ────────────────────────────────────────────  (NWell band ends at 4.26)
 y 3.78  ── VDD rail (well bias) ──  phase tracks PC0..PC3 on Metal3 at 2.94, 3.36, 4.20, 4.62
         latch PMOS zone  [Y_N | g:Y | PC | g:Y_N | Y]   (x2: two fingers per inverter)
         gate-contact zone: gate Y -> Y column (upper line), gate Y_N -> Y_N column (lower line)
         latch NMOS zone  [Y_N | g:Y | VSS | g:Y_N | Y]   (ECRL: none)
 y 0     ── VSS rail ───────────────────────────────────────────────
```

- Latch: two cross-coupled inverters with their PMOS sources on the power clock PC (PFAL and
  2N-2N2P), or only the cross-coupled PMOS (ECRL). One finger per inverter shares the middle
  source node; two fingers (x2) put each inverter's two gates around its output and join them with
  a poly bridge under the output's Metal1 column; the three PC source nodes then share a Metal1 bar.
- Evaluation network: PFAL's from PC to each output (in parallel with that output's PMOS);
  ECRL's and 2N-2N2P's from each output to VSS. A branch is a series chain listed from its source
  to its output, exactly as the CDL lists its devices, so LVS compares like with like.
- Gate levels and contacts: neighbouring strips with the same input at the same level share one
  poly line; every poly line gets one contact in a gap beside its strips (a gap that holds a
  contact next to another poly line of the same level is widened by one grid pitch); an input on
  several poly lines of one level is joined by a Metal1 line below the strips (level 1) or above
  them (level 2). An input never appears on both levels (the generator refuses such a spec).
- Spines: Y_N on the left, Y on the right, PC in the middle, all Metal2 on the 0.48 um grid; they
  are the output and power-clock pins. Inputs are Metal2 pins on the grid columns of the gaps.

## Sizes (1.2 V sg13_lv devices, L = 0.13 um everywhere but the decaps)

| device | W (um) | why |
|---|---|---|
| latch NMOS | 0.50 per finger | clamps the low output; its gate is most of the load a stage presents to the previous one, and the adiabatic loss goes as R*C, so it stays small; 0.50 holds one contact per terminal |
| latch PMOS | 1.00 per finger | about 2x the NMOS for the lower hole mobility, so charge and recovery through the PMOS are about as resistive as the NMOS path |
| evaluation NMOS | 0.42 (x1), 0.90 (x2) | only tips the latch at the start of the ramp; 0.42 is the widest strip that keeps the 0.96 um strip pitch (strip + 0.54 um gap, a multiple of the 0.48 um grid); 0.90 the same on a 1.44 um pitch |
| decap NMOS / PMOS | 2.21 / 1.00, L 0.62 (4 sites) or 2.54 (8 sites) | long gates: most capacitance per area |

x2 doubles every latch device (two fingers) and raises the evaluation strips from 0.42 to 0.90 um
(2.1x). Characterisation (issue 5) is to show the drive difference.

## The cells (from build/cells/cells.json; sign-off in reports/signoff.md)

| cell | function | sites | area (um2) | transistors | nearest kit cell (area um2) |
|---|---|---|---|---|---|
| pfal_buf_x1 | Y = A, Y_N = A_N | 8 | 29.03 | 6 | buf_1 (7.26) |
| pfal_buf_x2 | as buf_x1, double drive | 10 | 36.29 | 10 | buf_2 (9.07) |
| pfal_inv_x1 | Y = A_N | 8 | 29.03 | 6 | inv_1 (5.44) |
| pfal_inv_x2 | as inv_x1, double drive | 10 | 36.29 | 10 | inv_2 (7.26) |
| pfal_and2_x1 | Y = A & B, Y_N = its complement | 11 | 39.92 | 8 | and2_1 (9.07) + nand2_1 (7.26) |
| pfal_or2_x1 | Y = A \| B | 11 | 39.92 | 8 | or2_1 (9.07) + nor2_1 (7.26) |
| pfal_xor2_x1 | Y = A ^ B | 14 | 50.80 | 12 | xor2_1 (14.52) + xnor2_1 (14.52) |
| pfal_mux2_x1 | Y = S ? B : A | 14 | 50.80 | 12 | mux2_1 (18.14) |
| ecrl_buf_x1 | ECRL buffer | 8 | 29.03 | 4 | buf_1 (7.26) |
| n2n2p_buf_x1 | 2N-2N2P buffer | 8 | 29.03 | 6 | buf_1 (7.26) |
| adb_tap | well and substrate tie | 2 | 7.26 | 0 | (the kit's cells carry their own ties) |
| adb_fill_1/2/4 | filler | 1/2/4 | 3.63/7.26/14.52 | 0 | fill_1/2/4 (1.81/3.63/7.26) |
| adb_decap_4/8 | VDD-VSS decoupling | 4/8 | 14.52/29.03 | 2 | decap_4/8 (7.26/12.70) |

A dual-rail adiabatic cell does the work of a gate and its complement plus a latch, on a double
row: area is 2.8 to 5.3 times the kit's nearest single CMOS gate (mux2: 50.80 vs 18.14 um2; buf: 29.03 vs 7.26). What it buys (energy per operation at low
frequency) is measured in characterisation (issue 5) and against the kit in reports/vs-kit.md.

## What is not done yet

- The upper half of single-level cells (buffers, inverters) is half empty: a denser evaluation
  zone (or a latch and network side by side) would save 1 to 2 sites per cell. The template
  allows it; the generator does not do it yet.
- Three or more series devices per branch are not supported (not needed by the current set).

## Single-height CMOS cells

The CMOS interface cells (if_sync, if_sense, cmos_icg, cmos_clkmux2) and the power-clock
generator's cells (pcg_drv, pcg_clamp_gs, pcg_clamp_ref) are single-height cells for the kit's
CoreSite rows, with their own ties like the kit's cells, drawn by `src/cells/cmos.rs`:
see docs/cmos.md (frame, column description, channel routing, sizes against the kit's cells).

The generator's other single-height cells are pcg_drv_hv (thick-oxide driver), pcg_start (start-up
from a supply ramp), pcg_x2_hv (two-phase LC core), pcg_q4_hv (four-phase LC core) and pcg_q4_trim
(the trim of one of pcg_q4_hv's tanks), in the same rows (docs/cmos.md has their sizes).

### pcg_q4_hv: the four-phase LC generator core

pcg_q4_hv is the core of the four-phase generator (issues 13, 21; schematic and sizes in
cdl/pcg_q4_hv.cdl, drawing in src/cells/pcg_q4.rs): two differential LC tanks, one between PC0 and
PC2 and one between PC1 and PC3, each line driven by a thick-oxide (sg13_hv) inverter whose gate
follows the opposite line through a rhigh resistor (0.5 x 50.74 um, about 150 kOhm), and the two
tanks locked in quadrature by four cap_cmim capacitors (2.78 x 2.30 um, about 10 fF) from line k+3
into gate k. Lines PC1..PC3 also carry copies of pcg_start's output devices (thin oxide, held off),
so that all four lines see the same junction and overlap load as PC0 with its pcg_start.

- One CoreSite row (not double height): 144.00 x 3.78 um = 544.3 um2, VSS rail below, VDD above,
  its own ties. Left to right: the resistors RB0 and RB1 (0.6 to 53.4 um), the four inverters (54.2
  to 65.8 um), RB2 and RB3 (66.4 to 119.1 um), the lv copies of pcg_start's output (120 to 144 um).
- Pins: PC0..PC3, INOUT, each a Metal3 track from 0.8 to 136.9 um (the phase lines, which are also
  the two inductors' ends): tank A's PC0 and PC2 below (centres 0.44 and 0.86 um), tank B's PC1 and
  PC3 above (3.02 and 3.44 um); VDD and VSS, the Metal1 rails. The gate nodes stay inside the cell.
- Above the devices: the capacitors sit over the inverters and the resistors' gate ends (48.4 to
  71.0 um), MIM over a Metal5 bottom plate with a TopMetal1 top plate, reached by Metal4 columns.
  Metal4, Metal5 and TopMetal1 there are LEF OBS: a router must not route those layers over that
  part of the cell. No metal of the cell leaves its outline.
- What it needs: one pcg_start instance on PC0 beside it (without it the symmetric tanks stay at
  their DC point), and two external inductors, PC0-PC2 and PC1-PC3, matched to within about 1 %
  (reports/generator.md; reports/unmet.md q4-catalogue-inductors).
- Views: GDS, CDL, LEF (`etchphase cell pcg_q4_hv --out DIR`), in lib/lef/etchphase_sg13g2.lef and
  lib/cdl/etchphase_sg13g2.cdl (`make views`); the Verilog model (no function) in
  lib/verilog/etchphase_pcg.v; Liberty by flow/liberty/pcg_lib.py: pin loads and leakage only,
  dont_use and dont_touch, like the clamps. A line's capacitance there is small-signal (with the
  other lines held, the line's own inverter conducts, and a toggle's charge would hold that current):
  the other three lines at VDD/2, AC analyses at 1 MHz at 13 DC biases of the line from 0 to VDD,
  their mean. Kit-XOR: closest kit cell sg13g2_sdfrbp_2, fraction 0.892 (reports/kit-xor.md).

### pcg_q4_trim: the trim of one pcg_q4_hv tank

pcg_q4_trim tunes one LC tank of pcg_q4_hv (issue 22; schematic, sizes and reasons in
cdl/pcg_q4_trim.cdl, drawing in src/cells/pcg_trim.rs): pcg_q4_hv holds its tanks in quadrature only
while their resonances match to about 0.5 %, so capacitance is added to the faster tank. It is a
6-bit bank of switched capacitors on the tank's two lines P and N: bit i is two cap_cmim of about
5 x 2^i fF (2.30 um across the row; 1.365, 2.780, 5.615, 11.280, 22.610, 45.275 um along it), CPi
from P and CNi from N, each to its own nMOS switch (sg13_lv_nmos, L 0.13 um, W 0.30, 0.30, 0.60,
1.20, 2.40, 4.80 um for bits 0..5) to VSS, gate Ti (VDD = on). One cell per tank, P and N on that
tank's two lines (PC0 / PC2 or PC1 / PC3); the code T5..T0 is set once and held, the other tank's
left at 0.

- One CoreSite row: 217.92 x 3.78 um = 823.7 um2, VSS rail below, VDD above, its own ties (the
  CMOS frame of src/cells/cmos.rs over the whole width). Left to right the capacitors CP0 CN0 CP1
  CN1 ... CP5 CN5, each a MIM over a Metal5 bottom plate (the switch's node) with a TopMetal1 top
  plate (P or N) reaching a Metal5 island, as pcg_q4_hv's CQ; each switch lies in the row under its
  capacitor, its drain rising on Metal2 to a via stack under the plate. The row's NMOS holds at most
  1.0 um under the NWell edge, so bit 3 is two fingers of 0.60 um, bits 4 and 5 three and six
  fingers of 0.80 um (the CDL's MSxx lines say so; the same W per bit).
- Pins: P and N, INOUT, Metal3 tracks from 3.11 to 215.68 um (P centred at 1.05 um, N at 2.73 um),
  each top plate joined by a Metal4 column; T0..T5, INPUT, Metal2 stubs 0.96 um long over the
  switches (x = 2.40, 12.00, 25.44, 46.56, 81.12, 146.40 um); VDD and VSS the Metal1 rails (VDD
  reaches only the NWell tie: the cell has no PMOS). The switch nodes stay inside the cell.
- Above the row: Metal4, Metal5 and TopMetal1 over the capacitors are LEF OBS (the plates, the
  islands and their Metal4 columns), and on Metal3 the bottom plates' via pads between the P and N
  tracks; no metal of the cell leaves its outline.
- Views: GDS, CDL, LEF (`etchphase cell pcg_q4_trim --out DIR`), in lib/lef/etchphase_sg13g2.lef and
  lib/cdl/etchphase_sg13g2.cdl (`make views`); the Verilog model (no function) in
  lib/verilog/etchphase_pcg.v; Liberty by flow/liberty/pcg_lib.py: pin loads and leakage only,
  dont_use and dont_touch, like the clamps. A Liberty pin has one capacitance: P's and N's are those
  of code 0 (every switch off; 54.3 / 53.6 fF at typ, from the Magic extraction: the tracks and the
  floating lower plates), and the header names code 63's (353.9 / 353.2 fF at typ); T0..T5 1.7, 1.9,
  2.9, 5.7, 11.3, 21.9 fF at typ. Magic extracts it and flow/extract's --check matches the CDL (the
  CDL's cap_cmim w is the side along the row, as the kit names it). Kit-XOR: closest kit cell
  sg13g2_sdfbbp_1, fraction 0.930 (reports/kit-xor.md). Simulated in the generator by
  flow/pcg/trim_q4.py (the CDL).
