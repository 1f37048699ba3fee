# Characterisation of the adiabatic cells

`etchphase char --corner typ,slow` (flow/char/char.py) writes ngspice decks, runs the corners in
parallel, each corner's decks dealt out to ngspice sessions side by side (the cores shared out
among the corners, one thread each; the figures do not depend on the split), measures each run and writes the committed tables lib/char/<corner>.csv. `make char`
does typ and slow, `make corners-all` fast, sf and fs; `make datasheets` turns the tables into
docs/datasheets/ (tests/checks/datasheets.py: the committed pages are its output); `make vs-kit` compares with the kit (reports/vs-kit.md).

## Netlists

Post-layout: every cell is extracted with Magic 8.3.629 and the kit's magicrc (`make extract`,
flow/extract/, C only with `ext2spice cthresh 0`; an R+C variant is written too, but the cells'
wires are short: no segment above 28 ohm, and R changes pfal_buf_x1's energy by 0.2 %). The
extraction is checked device by device and net by net against the hand-written CDL (and by netgen)
before use. The kit's MOS model adds an estimate of layout parasitics unless `pre_layout=0`; the
extracted netlists carry the real ones, so the benches set `pre_layout=0` on them. Each table row
names its netlist in the `extractor` column. `--netlist cdl` runs the same benches on the
schematics (pre-layout).

The extracted cell has three kinds of extra ports: the well (VNW, tied to the cell's VDD), the
substrate (VSUB, tied to ground) and the four Metal3 phase tracks (PCT0..3). The tracks carry the
four clocks, as in a row, but from copies of the four clock sources (VPCT0..3): they are the row's
clock distribution, not part of any cell, and the capacitance between them (0.8 fF between
neighbours in one cell) hands energy from one phase to the next every cycle without dissipating
it. Tied to the cells' own clocks, that exchange landed in the DUT's account: pfal_buf_x1 came out
at -2.9 fJ per cycle, of which -2.1 fJ remained with only the DUT's tracks on copies. With every
cell's tracks on the copies, it measures +0.30 fJ at 1 MHz (the schematic: +0.27 fJ). The
tracks' coupling to the cells' own nets is still in (that current flows through the cells).

## Bench (flow/char/bench.py)

The standardised set-up of refs/jain_sinusoidal-power-clock-pfal.txt Section 4.1 (line 110):
ideal sources only drive a first stage of real cells; a second stage of real cells drives the cell
under test; the cell under test drives a load of real cells.

```
ideal dual-rail levels -> stage 1 (PC0) -> stage 2 (PC1) -> DUT (PC2) -> load (PC3)
```

- Power clocks: four-phase trapezoids from 0 to the corner's supply, period T; each quarter is a
  ramp or a plateau: PCk rises during [kT/4, (k+1)T/4], holds for T/4, falls for T/4, waits for
  T/4. Frequencies 1, 3 and 10 MHz.
- Stages and load are the DUT family's x1 buffer (pfal_buf_x1, ecrl_buf_x1 or n2n2p_buf_x1), as
  extracted. Load: one such cell on the DUT's output pair (fan-out 1). Why one: a load cell's
  evaluation transistors couple its power clock into the DUT's outputs through their gates, and the
  DUT hands that charge back to its own clock; with fan-out 2 the DUT received twice the coupling it
  gave its own driver and its net energy came out negative (-0.46 fJ for pfal_buf_x1 at 10 MHz).
  With fan-out 1 the coupling in and out balance, as in a chain.
- Data: the ideal levels change once per cycle, during PC0's wait, counting through every input
  combination; 3 cycles fill the pipeline, then 8 cycles are measured (every combination of up to
  three inputs at least once).
- Supplies: the DUT alone is on PC2 and on its own well supply VDDD; everything else is on the
  other clocks and VDDA.
- Simulator tolerances (bench.TOLERANCES, `char.py --tolerances`): the tables are made with
  `conv`, `.options reltol=1e-4 abstol=1e-15 vntol=1e-8 chgtol=1e-18` and a largest step of T/800.
  The convergence check (test_char_reproduces_table, in CI) re-runs pfal_buf_x1, ecrl_buf_x1,
  n2n2p_buf_x1 and pfal_xor3_x1 at typ with reltol and the step halved (`half`: 5e-5, T/1600):
  energy and delay must move by under 1 %; at ngspice's default tolerances (reltol 1e-3, abstol
  1e-12, vntol 1e-6, chgtol 1e-14: what the tables were made with before 2026-12-16) the same
  check fails (pfal_buf_x1 at 1 MHz typ 1.8 % above the halved run; `conv` was within 0.12 % of
  reltol 5e-5 with T/4000 on the cells above at 1 and 10 MHz). `--table` takes `conv` only.

## Measurements (flow/char/measure.py)

Over the 8 measured whole cycles (table columns in parentheses; lib/char/<corner>.csv has one row
per cell, frequency and load):

- **Energy per cycle** (fJ): the integral of the power delivered by PC2 and VDDD to the circuit,
  divided by 8. Over whole cycles the charge the DUT hands back to PC2 while PC2 falls counts
  negative, so this is the energy dissipated (net of recovered charge), plus the well supply's.
- **Output swing**: in every hold window (PC2's plateau), the lowest value of the higher output rail
  (`high rail, min`) and the highest value of the lower rail (`low rail, max`).
- **Evaluate-to-hold delay** (ns): from PC2 crossing 10 % of the supply on its rise to the output
  that goes high crossing 90 % of its hold value, averaged over the cycles. An adiabatic output
  follows its ramp, so the delay is about 0.8 of the ramp time (T/4): it says when the next stage
  may start evaluating (its own ramp starts a quarter period later), and the Verilog models use it.
- **Drive** (`lag_mv`): the high output's lag behind its clock in the middle of the rising ramp,
  averaged over the cycles. Each cell is also run at the highest frequency with 50 fF more on each
  output rail (`load_ff` = 50): there the lag shows the charging path's resistance (pfal_buf_x1
  46.6 mV, pfal_buf_x2 26.5 mV at typ, 10 MHz), and the energy the adiabatic loss of a large load.
- **Functional check**: at the middle of every hold window, Y and Y_N must be a valid dual-rail pair
  (one above half the supply, the other below), and the sampled stream must equal, cycle by cycle,
  the stream of the Verilog model itself: flow/verilog/stream_check.py drives
  lib/verilog/etchphase_adiabatic.v in Icarus with the same input streams on the same four phases
  (typ delays at typ, max delays at slow) and samples it at the same instants. The cells' functions
  are written once, in cdl/functions.json (flow/verilog/cellfunc.py reads it for the models, the
  testbench, the bench and the Liberty). `char --functional` runs only this, at the highest
  frequency, at typ and slow, and fails on any differing cycle.

## Cells without logic (flow/char/dc_physical.py)

adb_tap, adb_fill_1/2/4 and adb_decap_4/8 have no function to simulate; they get a DC test on
their Magic-extracted netlists instead, at every corner in one ngspice session per corner (part of
`make char`; the table is lib/char/physical.csv, checked against its regeneration in `make test`).
Bias: VDD (the well bias) at the corner's supply with the cell's well on it; VSS, the substrate and
the four phase tracks at 0. Measured: the DC leakage from VDD to VSS (operating point) and the
small-signal capacitance between them at 1 MHz. The kit's sg13g2_decap_4 and sg13g2_decap_8 (schematic
netlists) run in the same session as the reference. Stated limits:

- VDD and VSS are separate nets of the extraction (a short between the rails merges them);
- tap and fill cells, which have no devices: leakage below 1 pA;
- adb_decap_N: capacitance at least 5 fF per um2 of drawn gate (W x L from the CDL; a connected
  thin-oxide gate gives about 12.5), adb_decap_8 above adb_decap_4, and leakage per fF at most
  twice the kit's sg13g2_decap_4 at the same corner (both are thin-oxide MOS capacitors; their
  leakage is gate tunnelling).

Measured (lib/char/physical.csv):

| cell | typ: C (fF) / leakage (pA) | slow | fast | pA per fF, typ (kit decap_4: 18.4) |
|---|---|---|---|---|
| adb_decap_4 | 24.99 / 728 | 23.71 / 188 | 26.11 / 2691 | 29.1 |
| adb_decap_8 | 103.18 / 2693 | 97.80 / 731 | 107.88 / 9589 | 26.1 |
| sg13g2_decap_4 (kit) | 17.92 / 330 | 17.07 / 91 | 18.62 / 1113 | 18.4 |
| sg13g2_decap_8 (kit) | 35.47 / 669 | 33.77 / 185 | 36.87 / 2263 | 18.9 |
| adb_tap, adb_fill_N | 0.08 to 0.20 / 0 | same | same | - |

Our decaps hold more per area than the kit's (adb_decap_8: 3.55 fF/um2 of cell against the kit
decap_8's 2.44) but leak 1.4 to 1.8 times more per fF (fs corner: 1.8): most of their gate area
is NMOS (2.21 um of NMOS width against 1.0 um of PMOS), whose gate tunnelling is the larger; the
kit's decaps are mostly PMOS. A PMOS-heavier decap is the way to close that gap. The leakage of a
tap or fill cell is only what the extraction holds: Magic writes no well or junction diodes, so
the 0 pA there says that no device and no resistive path was drawn, not what the wells leak.
Planted faults (tests/cases/): decap_gate_contacts_removed.toml (floating gates: 0.50 fF, fails
the capacitance limit) and decap_rail_short.toml (a Metal1 strap run into the VSS rail: VDD and
VSS one net); both also fail the kit's LVS.

## Corners

As the kit names them: typ = mos_tt 1.20 V 25 C, slow = mos_ss 1.08 V 125 C; `make corners-all`
adds fast = mos_ff 1.32 V -40 C and the skew corners mos_sf and mos_fs at 1.20 V 25 C.

## The CMOS characteriser, next version (flow/liberty/char2): inputs, energy split, options (issue 16)

flow/liberty/char2/ is the CMOS characteriser with the changes below; `make kit-fidelity` runs it on
kit cells and compares it with the kit's Liberty (reports/kit-fidelity.md; tests/checks/kit_fidelity.py
in CI). The committed CMOS Liberty (lib/liberty/etchphase_cmos_*.lib) and the power-clock cells'
(flow/liberty/pcg_lib.py) are still written by flow/liberty/{common,cells,char}.py: regenerating
them with char2 (about three times the simulation work of the old flow: every timed edge its own
transient, reltol 1e-5, the driver calibration) did not fit on the shared machine on 2026-12-16
(load average 120-160 on 8 cores: the calibration alone took 2 min a round); switching make_lib.py
to char2 and regenerating lib/ is listed in reports/unmet.csv.

- **Driver-shaped inputs.** Every input pin is driven by a real kit inverter (sg13g2_inv_16, its
  own input an ideal 10 ps ramp) with a tuning capacitor on its output and a 0 V ammeter in front
  of the pin. Before any table point runs, the capacitor is calibrated per pin, direction and slew
  (cells.cal_task: secant on log C) until the 20-80 % time measured at the pin is the table slew
  within 0.3 %; the driver's delay (source 50 % -> pin 50 %) is stored with it and every source
  edge is moved earlier by it, so a bench states its edges at the pin. Each timed edge is its own
  transient (the capacitor is the one of its direction); set-up edges on the same pin take the
  slew that capacitor gives. Delays are from the pin's measured 50 % crossing; the measured pin
  slew is kept with every arc (`in_slew` in the tables JSON). An ideal ramp input was 5-17 %
  optimistic where the input slew is close to the output transition.
- **Internal energy per edge, the kit's split.** With Q_VDD the charge the cell's VDD source
  delivers and Q_VSS the charge its VSS source takes over the edge's window,
  E = V (Q_VDD + Q_VSS) / 2 - C_L V^2 / 2, for rising and falling outputs alike (no C_L term where
  the load is charged from the related input, if_sync's PC). The mean of the two supply charges
  books half of the input's gate charge, which enters through the pin and leaves through VDD or VSS,
  on each edge; this is why a per-edge entry may be negative (the kit's own tables hold a few) while
  rise + fall is the cycle's energy. Where the related pin also switches with no output moving
  (a toggle_task: cmos_icg CLK with GATE low, if_sense EN with both rails low, cmos_clkmux2 A0/A1
  while deselected), that passive energy (same slew, same input direction) is taken off the arc's
  (cells.subtract_passive) and stays on the pin's own internal_power, as the kit does (lgcp_1: its
  GCLK arc plus its CLK pin energy is the cycle's total). Measured on kit cells: inv_1 and lgcp_1
  follow this split (reports/kit-fidelity.md); dfrbp_1's Q arcs in the kit grow by V^2/2 per unit of
  load (0.72 fJ/fF), i.e. the kit does not take the load's energy off there, and the split is not
  matched for it.
- **Leakage** is VDD x I(VDD) plus, for every input held high, VDD x I(pin) (the gate leakage the
  input's driver supplies). The kit's figures include it: on inv_1 at typ VDD alone is 34 % low in
  the A-high state, with the pin current 3.6 % (the "typ leakage -14..-27 %" of issue 16; at slow,
  125 C, subthreshold current dominates and the pin share is small).
- **Simulator options.** `.option reltol=1e-5` on every transient that gives a delay, transition
  or energy (ngspice default 1e-3), step limits per point (a few ps for fast edges). Tighter
  abstol/vntol/chgtol (1e-15/1e-8/1e-18) were tried: with the driver's 10 ps source edge ngspice
  stops with "timestep too small" at some capacitors. Convergence is checked by
  tests/checks/kit_fidelity.py: reltol and every step limit halved move no figure by 1 % or more.
