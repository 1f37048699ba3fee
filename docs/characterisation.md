# Characterisation of the adiabatic cells

`etchphase char --corner typ,slow` (flow/char/char.py) writes ngspice decks, runs one ngspice
session per corner (every cell and frequency of the corner in that one session) with the corners
in parallel, measures each run and writes the committed tables lib/char/<corner>.csv. `make char`
does typ and slow, `make corners-all` fast, sf and fs; `make datasheets` turns the tables into
docs/datasheets/; `make vs-kit` compares with the kit (reports/vs-kit.md).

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
  (one above half the supply, the other below) and Y must equal the cell's function of the inputs
  entered that cycle (the same function as lib/verilog/etchphase_adiabatic.v). `char --functional`
  runs only this, at the highest frequency, at typ and slow, and fails on any wrong cycle.

## Corners

As the kit names them: typ = mos_tt 1.20 V 25 C, slow = mos_ss 1.08 V 125 C; `make corners-all`
adds fast = mos_ff 1.32 V -40 C and the skew corners mos_sf and mos_fs at 1.20 V 25 C.
