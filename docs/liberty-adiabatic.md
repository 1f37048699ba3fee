# Liberty of the adiabatic and physical cells

    make lib-adiabatic          # lib/liberty/etchphase_adiabatic_*.lib from lib/char (< 2 s)
    make lib-adiabatic-bench    # lib/char/adiabatic_pins.csv: pin figures in ngspice (needs make extract)
    make lib-adiabatic-check    # regeneration, OpenSTA, yosys (flow/liberty/adiabatic_check.py)

| file | what |
|---|---|
| lib/liberty/etchphase_adiabatic_typ_1p20V_25C.lib | mos_tt, 1.20 V, 25 C |
| lib/liberty/etchphase_adiabatic_slow_1p08V_125C.lib | mos_ss, 1.08 V, 125 C |
| lib/liberty/etchphase_adiabatic_fast_1p32V_m40C.lib | mos_ff, 1.32 V, -40 C |
| flow/liberty/adiabatic_lib.py | the writer (tables in, Liberty out; nothing simulated; same bytes on every run) |
| flow/liberty/adiabatic_bench.py | the ngspice bench for what lib/char lacks -> lib/char/adiabatic_pins.csv |
| flow/liberty/adiabatic_check.py | the checks; tests/checks/adiabatic_liberty.py runs them with planted faults |
| flow/liberty/sta_adiabatic.v, yosys_adiabatic.v | the STA pipeline and the every-cell netlist of the checks |

The corners are the kit's and etchphase_cmos's (same file-name stems, same model sections,
voltages and temperatures as flow/char/bench.py's typ, slow, fast). lib/char also holds sf and fs;
the kit has no Liberty at those, so neither do we.

Cells: pfal_buf_x1/x2, pfal_inv_x1/x2, pfal_and2_x1, pfal_or2_x1, pfal_xor2_x1, pfal_mux2_x1,
ecrl_buf_x1, n2n2p_buf_x1 (timed), and adb_tap, adb_fill_1/2/4, adb_decap_4/8 (physical only).
Every cell is `dont_use`: nothing here is for technology mapping; adiabatic netlists are written
structurally (yosys reads the Liberty with `read_liberty -lib` for the cells' ports).

## PC: a clock pin, not a pg_pin

An adiabatic cell's power clock PC is its supply (the high output rail is charged from PC and
gives its charge back to it) and its clock (it samples its inputs as PC rises and holds its
outputs while PC is high). Liberty cannot say both of one pin: a `pg_pin` carries no timing arcs
and cannot be `clock : true`, and a timing arc whose related pin is a pg_pin is not a timing arc
to OpenSTA. What STA needs is the clock, so:

- `pin (PC)`: `direction : input; clock : true;`, `related_power_pin : "VDD"`, with the cell's
  capacitance on the phase line and, as `internal_power` (`rise_power`, energy per cycle), all the
  energy the cell takes from PC (and its well) per cycle. Every timing arc of the cell is related
  to PC.
- `pg_pin (VDD)` (primary_power, the n-well bias: no current flows from it in operation, its
  voltage names the corner's supply for the output levels) and `pg_pin (VSS)` (primary_ground).
- The LEF keeps PC as `USE POWER` (it is routed as a special net, the phase line, in the chain:
  `etchphase chain`), the Verilog models have PC as a port always. A netlist that connects PC
  as a signal and a LEF that calls it power agree on the net, not on its use; OpenROAD's
  detailed router stops on a USE POWER pin whose net the Verilog declares a signal (kit notes,
  DRT-0307), so phase lines must reach OpenROAD as special (power) nets, as the chain does.

## The four-phase timing model

Four power clocks, period T, R = T / 4. Phase k: evaluate (PC rises) [kR, (k+1)R], hold (PC
high) [(k+1)R, (k+2)R], recovery (PC falls) [(k+2)R, (k+3)R], wait (PC at 0) [(k+3)R, (k+4)R].
A cell on phase k takes its inputs from cells on phase k-1: its evaluate is their hold.

```
         0        R        2R       3R       4R
pc(k-1)  /‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\________
driver   /‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\________         driver output valid (>= 90 %): 0.9R .. ~2.1R
pc(k)    ________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\________  needs its input valid for its whole evaluate R .. 2R
```

**Thresholds.** The Liberty states its own: `input_threshold_pct_rise : 10`,
`output_threshold_pct_rise : 90`, `input_threshold_pct_fall : 90`, `output_threshold_pct_fall : 90`,
slews 10-90 %. So the rising arc is exactly lib/char's evaluate-to-hold delay (PC at 10 % of its
rise to the high output at 90 % of its hold value: the moment the output is a valid input), and
the falling arc ends when the output stops being one (90 % on its way down). OpenSTA converts at
the boundary to a library with other thresholds (the -9.9 ns "wire" delay into if_sense in the
report below is that conversion to its 50 %).

**Clock edges in SDC.** The rising edge of clock pck is PC's 10 % point (ramp start + 0.1 R), the
falling edge its 90 % point on the way down (fall start + 0.1 R); the clock transition is PC's 10-90
% time, 0.8 R, and is the index_1 of every table (20, 66.67, 200 ns at 10, 3, 1 MHz).
`adiabatic_lib.py --sdc F` prints the set-up; at 10 MHz:

    create_clock -name pc0 -period 100 -waveform {2.5 52.5} [get_ports pc0]
    create_clock -name pc1 -period 100 -waveform {27.5 77.5} [get_ports pc1]
    create_clock -name pc2 -period 100 -waveform {52.5 102.5} [get_ports pc2]
    create_clock -name pc3 -period 100 -waveform {77.5 127.5} [get_ports pc3]
    set_clock_transition 20 [get_clocks {pc0 pc1 pc2 pc3}]

Ideal clocks (no set_propagated_clock): the phase lines are driven by the generator, not by a
clock tree; their skew is the generator's business (reports/generator.md).
A flow that propagates clocks (OpenROAD-flow-scripts does from CTS on) ignores the clock
transition and takes PC's slew and edge from the port in the kit's thresholds: the SDC then also
needs the port's transition and a source latency, or every cell is timed at PC slew 0 (docs/orfs.md, STA).

**Arcs** (both on Y and Y_N, related_pin PC):

- `timing_type : rising_edge`, `cell_rise` / `rise_transition`: the evaluate. One of Y, Y_N rises
  with PC, the other stays at 0; there is no cell_fall on this arc, and none is needed.
- `timing_type : falling_edge`, `cell_fall` / `fall_transition`: the recovery. The high output
  follows PC down (it stops at about 0.3-0.4 V, the PMOS threshold, until the next evaluate: the
  PFAL residue); the arc ends at its 90 % point, where it stops being a valid input.

**Setup and hold** of every input (A, A_N, B, ...) against PC rising, derived from the waveform,
not simulated (rise_constraint = fall_constraint, index related_pin_transition = PC's 0.8 R):

- setup = 0.1 R = slew / 8: the input must be at 90 % when this cell's ramp starts, which is 0.1 R
  before the clock edge (PC's 10 % point). A PFAL evaluation network steers the latch from the
  first millivolts of PC; an input that arrives later lets the latch start on the wrong side.
- hold = 0.9 R = 9 slew / 8: the input must stay valid until this cell's ramp ends (its plateau
  starts), 0.9 R after the clock edge.

What STA then checks, for a driver on phase k-1 and a receiver on phase k (T/4 = R):

| check | data | against | slack with the right phases |
|---|---|---|---|
| setup | launched by the driver's PC rising, arrives at (k-1)R + 0.1R + delay_eh | receiver's edge kR + 0.1R, minus setup 0.1R | 0.9R - delay_eh, i.e. 0.1R less the lag delay_eh - 0.8R (2.47-2.49 ns at 10 MHz) |
| hold | launched by the driver's PC falling (recovery), arrives at (k+1)R + 0.1R + delay_recover | receiver's edge kR + 0.1R, plus hold 0.9R | 0.1R + delay_recover (2.51-2.52 ns at 10 MHz) |

So a receiving phase that is early fails setup, one a phase late fails hold (it samples the
driver's recovery; its worst setup path is then also launched by the driver's PC falling). One
misphasing STA's checks cannot see: a receiver two phases late samples a driver in its wait,
whose output is 0/0, not new data; STA sees the driver's rising-edge data arrive in time with a
slack of a phase or more. The check therefore adds a rule, **setup slack below one phase (T/4)**
on every adiabatic-to-adiabatic path, which the right phasing meets by construction (its slack is
0.1 R less the lag).

**Sequential function.** Each cell has `ff (IQ, IQN) { clocked_on : "PC"; next_state : <function
of the true rails> }` and `function : "IQ"` on Y, `"IQN"` on Y_N: the logical value held during
hold. The return to 0 in recovery is the falling_edge arc, not part of the function.

## Where each number comes from

| Liberty | source | method |
|---|---|---|
| Y/Y_N cell_rise (rising_edge) | lib/char/<corner>.csv `delay_eh_ns` | etchphase char (docs/characterisation.md): standard bench, fan-out 1, load_ff 0 at 1/3/10 MHz and 50 fF at 10 MHz. The two points lib/char does not have (50 fF at 1 and 3 MHz) are lib/char's 0 fF value plus the load increment measured by adiabatic_bench.py at that frequency |
| index_2 (total output capacitance) | adiabatic_pins.csv | the fan-out-1 cell's input rail capacitance (mean of A and A_N rise) + 0 or 50 fF |
| Y/Y_N rise_transition, cell_fall, fall_transition (falling_edge) | lib/char/adiabatic_pins.csv | adiabatic_bench.py, below |
| input pin capacitance (rise, fall, ranges) | adiabatic_pins.csv | below |
| PC capacitance | adiabatic_pins.csv | below |
| PC internal_power rise_power (pJ per cycle) | lib/char/<corner>.csv `energy_fj` at 0 fF | energy per cycle from PC and the well, net of recovered charge, fan-out 1 (fall_power 0: the cycle's energy is booked once per rising edge) |
| setup, hold | PC's waveform | 0.1 R and 0.9 R, above |
| leakage | adiabatic_pins.csv | below |
| area | LEF SIZE of `etchphase cell` | width x 7.56 um |
| physical cells: leakage, decap capacitance | lib/char/physical.csv | flow/char/dc_physical.py (docs/characterisation.md) |

### adiabatic_bench.py (lib/char/adiabatic_pins.csv)

The Magic extraction of every logic cell (build/extract, C only, `pre_layout=0`, wells and
phase tracks tied as in etchphase char) in ngspice 45 with the kit's corner models:

    ideal dual-rail inputs shaped as phase 0 (each rail = bit x pc0's trapezoid)
      -> DUT on pc1 (well on VDD) -> one x1 buffer of the DUT's family on pc2 (+ 0 or 50 fF per rail)

at 1, 3 and 10 MHz, 200 time points per period (checked against 400: delays within 0.3 ps,
capacitances within 0.1 %), cycle 0 filling the latch, cycle 1 every true rail low, cycle 2 every
true rail high. Per cycle, with V = the corner's supply:

- **input capacitance** of a rail: rise = charge its source delivers over the driver's evaluate
  ramp / V (the receiver is then in its wait: PC at 0); fall = charge the source takes back over
  the driver's recovery ramp / V (the receiver is in hold). The Liberty's `capacitance` is their
  mean; `rise/fall_capacitance_range` spans 1 to 10 MHz and both loads.
- **PC capacitance**: charge PC delivers over the DUT's evaluate ramp / V, at fan-out 1 (so it
  includes the charged output rail and the load cell's input rail); the mean over 1-10 MHz.
- **recovery delay**: PC at 90 % falling to the high output at 90 % of its hold value falling; the
  smaller of the two cycles (the early edge is the one hold is about).
- **transitions**: the output stops at the PMOS threshold in recovery and starts from that residue
  when it rises twice in a row, so its 10 % point is not always crossed; the transitions are the
  linear-ramp equivalents 2 x (50 % to 90 %) rising and 2 x (90 % to 50 %) falling.
- **evaluate-to-hold delay** again, only as a check of this bench against lib/char: the writer
  stops if they differ by more than 5 ps at any point both measured (measured: at most 5.0 ps,
  ecrl_buf_x1 at fast, 3 MHz; 1 ps or less for every PFAL cell).
- **leakage**: a transient per valid input combination with static inputs, PC ramped to the
  plateau in 20 ns (an operating point leaves the symmetric latch half-way) and held: the power
  from PC and VDD after 340 ns of hold (`when : "PC&<inputs>"`), and before the ramp (`"!PC"`).
  cell_leakage_power is the mean of the two halves of a cycle, 0.5 x (mean hold value + PC-low
  value). The energy per cycle already contains it; at 10 MHz it is some 1e-5 of that.

Why the load increment at 1 and 3 MHz may be taken from this bench: the part of the delay beyond
0.8 R is a lag in time that does not depend on the ramp (an RC behind a ramp much slower than RC):
lib/char's own 0 fF rows give 0.8 R + 12.0, 12.3 and 13.0 ps at 1, 3 and 10 MHz for pfal_buf_x1 at typ, and
this bench gives the same 50 fF increment (113.5, 113.7, 114.2 ps) at the three frequencies.

## Figures (typ, 10 MHz unless said)

From lib/char/typ.csv and lib/char/adiabatic_pins.csv (input capacitance: mean over 1-10 MHz
and both loads; PC: fan-out 1, mean over 1-10 MHz; delays at 10 MHz, 0 fF = fan-out 1 alone):

| cell | inputs: C rise / fall (fF) | PC (fF) | delay_eh 0 / +50 fF (ns) | recovery delay 0 / +50 fF (ns) | rise transition (ns) | energy per cycle (fJ) | leakage hold / PC low (pW) |
|---|---|---|---|---|---|---|---|
| pfal_buf_x1 | A 0.93/0.80, A_N 0.96/0.83 | 8.06 | 20.013 / 20.127 | 0.0105 / 0.1233 | 19.90 | 0.466 | 101 / 0.09 |
| pfal_buf_x2 | A 1.54/1.27, A_N 1.55/1.27 | 14.74 | 20.009 / 20.066 | 0.0083 / 0.0649 | 19.93 | 1.886 | 208 / 0.18 |
| pfal_inv_x1 | A 0.96/0.83, A_N 0.93/0.80 | 8.06 | 20.013 / 20.127 | 0.0105 / 0.1233 | 19.90 | 0.466 | 101 / 0.09 |
| pfal_inv_x2 | A 1.55/1.27, A_N 1.54/1.27 | 14.74 | 20.009 / 20.066 | 0.0083 / 0.0649 | 19.93 | 1.886 | 208 / 0.18 |
| pfal_and2_x1 | A 0.88/0.61, A_N 0.84/0.71, B 0.77/0.50, B_N 0.84/0.71 | 9.70 | 20.014 / 20.128 | 0.0107 / 0.1235 | 19.89 | 0.784 | 130 / 0.09 |
| pfal_or2_x1 | A 0.85/0.72, A_N 0.84/0.58, B 0.85/0.72, B_N 0.87/0.61 | 9.73 | 20.014 / 20.128 | 0.0115 / 0.1243 | 19.89 | 0.861 | 130 / 0.09 |
| pfal_xor2_x1 | A 4.00/3.48, A_N 1.50/1.05, B 3.16/2.52, B_N 3.18/2.77 | 12.07 | 20.015 / 20.129 | 0.0135 / 0.1263 | 19.82 | 2.655 | 229 / 0.09 |
| pfal_mux2_x1 | A 0.82/0.55, A_N 0.79/0.53, B 0.86/0.59, B_N 1.05/0.79, S 4.03/3.48, S_N 1.58/1.05 | 12.96 | 20.014 / 20.129 | 0.0133 / 0.1261 | 19.81 | 2.960 | 251 / 0.09 |
| ecrl_buf_x1 | A 0.88/0.82, A_N 0.88/0.82 | 10.23 | 20.008 / 20.122 | 0.0066 / 0.1203 | 19.76 | 5.265 | 75 / 0.09 |
| n2n2p_buf_x1 | A 0.91/0.83, A_N 0.91/0.82 | 7.51 | 20.011 / 20.125 | 0.0112 / 0.1241 | 19.62 | 1.908 | 101 / 0.09 |

The falling capacitance is smaller than the rising one; the two are taken in different states of
the receiver (its wait for the rise, its hold for the fall), and the causes were not separated. The xor2 and mux2 inputs
that drive gates in both halves of the evaluation network (xor2's A, B, B_N; mux2's S) load
their driver 3 to 4 times as much as a buffer's input: a pfal_buf_x1 driving them sees 4 fF, still
within the 0.95-51 fF range of the tables.

## How to run STA on a four-phase design

1. Read the kit's Liberty, etchphase_cmos's (interface cells) and this one, of the same corner.
2. One `create_clock` per phase line at the design's frequency, from `adiabatic_lib.py --sdc F`
   (edges at the 10 % and falling-90 % points, 90 degree offsets, clock transition 0.8 R), ideal.
3. if_sense's EN is a clock too: high in its adiabatic driver's hold (falling before the hold
   ends); if_sync's D gets its input delay against pc0 falling (it is latched while PC is low).
4. `report_checks` max and min; then the phase-window rule: every adiabatic-to-adiabatic setup
   slack below T/4.

The check (flow/liberty/sta_adiabatic.v) does exactly this for
`din -> if_sync (pc0) -> pfal_buf_x1 (pc1) -> pfal_buf_x2 (pc2) -> pfal_inv_x1 (pc3) -> pfal_inv_x2 (pc0) -> pfal_and2_x1 -> pfal_or2_x1 -> pfal_xor2_x1 -> pfal_mux2_x1 -> ecrl_buf_x1 -> n2n2p_buf_x1 -> pfal_buf_x1 -> pfal_maj3_x1 -> pfal_xor3_x1 -> pfal_buf_x4 -> ecrl_buf_x2 -> ecrl_buf_x4 -> ecrl_inv_x1 -> ecrl_and2_x1 -> ecrl_or2_x1 -> ecrl_xor2_x1 -> ecrl_maj3_x1 -> ecrl_xor3_x1 -> pfal_buf_x1 (pc3) -> if_sense`
(every input pair of a stage on the previous stage's outputs) at every corner at 10 MHz and at
typ also at 1 MHz, with the kit's and etchphase_cmos's Liberty of the same corner. For every
adiabatic instance it requires a setup path launched by its PC rising whose PC->Y delay equals
the Liberty's cell_rise interpolated at the clock transition and the reported load (1 ps), a hold
path launched by its PC falling equal to cell_fall, both slacks >= 0, the window rule, and a path
to its A input (none unconstrained). Every logic cell of cdl/functions.json must be a stage
(a cell left out is a finding of the check).

Measured (flow/liberty/adiabatic_check.py; the PC->Y delay and slack ranges are over the 22
adiabatic-to-adiabatic stages u1..u22; every delay equals the Liberty's interpolated value within
the report's 0.1 ps):

| corner, f | PC->Y rising_edge (ns) | setup slack (ns) | PC->Y falling_edge (ns) | hold slack (ns) | if_sync -> u1 setup slack (ns) | u23 -> if_sense setup slack (ns) |
|---|---|---|---|---|---|---|
| typ, 10 MHz | 20.0050 .. 20.0542 | 2.4458 .. 2.4950 | 0.0034 .. 0.0369 | 2.5034 .. 2.5369 | 22.497 | 22.655 |
| typ, 1 MHz | 200.0051 .. 200.0539 | 24.9461 .. 24.9950 | 0.0034 .. 0.0371 | 25.0033 .. 25.0371 | 224.997 | 230.376 |
| slow, 10 MHz | 20.0080 .. 20.0813 | 2.4187 .. 2.4920 | 0.0052 .. 0.0553 | 2.5052 .. 2.5553 | 22.500 | 21.658 |
| fast, 10 MHz | 20.0030 .. 20.0356 | 2.4644 .. 2.4970 | 0.0022 .. 0.0242 | 2.5022 .. 2.5242 | 22.495 | 23.114 |

One path as OpenSTA reports it (typ, 10 MHz; pfal_and2_x1 on pc1 into pfal_or2_x1 on pc2, whose
A and B both load the net: 1.7 fF):

```
            20.0000   27.5000   27.5000   clock pc1 (rise edge)
            20.0000    0.0000   27.5000 ^ u5/PC (pfal_and2_x1)
   0.0017   19.8411   20.0158   47.5158 ^ u5/Y_N (pfal_and2_x1)
            19.8411    0.0000   47.5158 ^ u6/A_N (pfal_or2_x1)
                                47.5158   data arrival time
            20.0000   52.5000   52.5000   clock pc2 (rise edge)
                      -2.5000   50.0000   library setup time
                                 2.4842   slack (MET)
```

### Limits at the interface cells (etchphase_cmos, not this Liberty)

- if_sync's PC -> Y arc is characterised for input slews up to 2.5 ns (the kit's index); on a phase
  line (20 to 200 ns) OpenSTA extrapolates it to about 9 ps, so the arrival at the first adiabatic
  stage is PC's 10 % point plus 9 ps, while Y (a pass gate following PC) really reaches 90 % near
  the end of pc0's ramp: the if_sync -> pfal slack (22.5 ns at 10 MHz) is optimistic by about 0.8 R.
  An if_sync arc characterised at the phase-line slews is needed for that path to be timed right.
- if_sense's inputs have `max_transition : 2.5074`; an adiabatic output's 10-90 % time is 0.8 R
  (20 ns at 10 MHz), so `report_check_types -max_slew` flags both inputs of every if_sense. The
  check does not look at max-slew limits.

## Physical cells

adb_tap, adb_fill_1/2/4, adb_decap_4/8: area, `cell_leakage_power` (lib/char/physical.csv leakage
current x the corner's VDD; 0 for tap and fill: they have no devices), `dont_touch`, `dont_use`,
`is_filler_cell` (fill) or `is_decap_cell` (decap), as the kit's fill and decap cells, plus
pg_pins VDD and VSS and the measured VDD-VSS capacitance in a comment (Liberty has no attribute
for it). No pins, no arcs.

## Checks and planted faults (tests/checks/adiabatic_liberty.py)

| check | fails on (tests/cases/adiabatic_liberty/) |
|---|---|
| committed .lib == adiabatic_lib.py into a fresh folder | `number_changed`: a copy of the slow .lib with one cell_rise value x 1.01 |
| the writer stops on bad input (exit 2, one line, nothing written) | lib/char copy without pfal_or2_x1's fast rows in adiabatic_pins.csv |
| OpenSTA: every adiabatic cell's PC arcs, delays equal to the tables, slacks, no unconstrained input | `pc_arc_removed`: pfal_xor2_x1 without its PC timing groups (u7 has no path; u8/A unconstrained) |
| setup (phase early) | `pc2_early_60deg`: pc2 at 150 degrees: u1 -> u2 setup violated, u2 -> u3 hold violated |
| hold (phase late) | `pc2_late_one_phase`: pc2 at 270: hold violated, window rule |
| window rule / recovery-launched setup path | `pc2_late_two_phases`: pc2 at 0: the worst setup path into u2 starts at u1's PC falling |
| yosys read_liberty -lib + hierarchy -check | `yosys_bad_pin.v`: pfal_buf_x1 with a pin Z |

The Liberty faults are applied by the test to a fresh regeneration or a copy (a stored damaged
copy would drift from the writer); the file says what each is.

Run times (8 cores shared with other jobs, load average about 50): the test 3.6 s (regeneration
0.5 s with drawing the 16 cells, 4 OpenSTA runs of 0.2 s, 3 yosys runs of 0.1 s, then the faults);
`make lib-adiabatic` 0.5 s; `make lib-adiabatic-bench` (21 cells x 3 corners x (6 transients and a
leakage run): 441 ngspice runs, one thread each) about 140 s of CPU (measured 2026-12-17 at load
15-50: typ 46 s, slow and fast 94 s; 33 s wall for typ with --jobs 3). The 13 min wall / 18 min CPU
measured before were two-thread ngspice sessions on the loaded machine (flow/spiceinit.py). Two
full regenerations gave every one of the 4869 figures as committed: the bench is deterministic to
its printed precision. CI regenerates 5 cells at typ, slow and fast (tests/checks/char_subset_regen.py).

## Not done

- Energy as a function of load: lib/char has the 50 fF energy only at 10 MHz, so the PC
  internal power is the fan-out-1 figure at every frequency; the 50 fF energies stay in lib/char.
- Setup and hold are derived from the waveform, not bisected in simulation.
- sf and fs corners: in lib/char (and physical.csv), not in a Liberty (the kit has none). The pin
  figures at sf and fs would cost about 1.5 min of CPU (adiabatic_bench.py has no sf/fs entry
  yet); what the Liberty could not have is its checks: adiabatic_check.py's OpenSTA run links each
  corner's Liberty with the kit's sg13g2_stdcell and etchphase_cmos Liberty of that corner, and the
  kit ships none at sf/fs, nor does make lib (about 23 more min of CPU for etchphase_cmos at two
  more corners, from check_regen's 34 min for three).
- No pulse-width or clock-gating checks on PC: the phase lines are not gated.
