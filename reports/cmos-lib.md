# CMOS interface cells: Liberty, LEF, Verilog (issue 6)

Cells if_sync, if_sense, cmos_icg, cmos_clkmux2 (docs/cmos.md): single-height, CoreSite, own
well/substrate ties, kit DRC/LVS clean alone. Views written by `python3 flow/liberty/make_lib.py`
(method in flow/liberty/README.md):

- lib/liberty/etchphase_cmos_{typ_1p20V_25C, slow_1p08V_125C, fast_1p32V_m40C}.lib and the tables
  they are written from, lib/liberty/etchphase_cmos_tables.json;
- lib/lef/etchphase_cmos.lef (the cells' own LEF, merged), lib/verilog/etchphase_cmos.v.

All numbers below were measured on this machine (8 cores) on 2026-12-16, while another
session's 8-thread KLayout DRC and ngspice runs shared it (load average 16-20): times on a quiet
machine should be lower.

## Characterisation

ngspice-45 transients of the Magic 8.3.629 extraction (C only, pre_layout=0) at mos_tt 1.20 V
25 C, mos_ss 1.08 V 125 C, mos_ff 1.32 V -40 C. 13 801 simulation points per full run (8 delay
arcs x 49 points, 12 passive-power sweeps, 36 leakage states, 22 constraint tables x 16 entries
by bisection to 3 ps, per corner), 48 lock-step rounds, persistent ngspice processes, 8 jobs.

| run | wall time |
|---|---|
| `make_lib.py` (draw, extract, characterise, write) | 297 s (characterisation 296 s) |
| `check_regen.py` (the same into a temporary directory, then compared) | 251 s: all 6 files byte-identical |
| `make_lib.py --from-tables` / `check_regen.py --fast` | 0.1 s / 0.7 s |

Earlier versions of the same flow took 496 s (one ngspice per 12 points, 100 ps steps
everywhere, long fixed windows); persistent processes, windows placed around the edges and
warm-started brackets (each table entry from its neighbour) brought it to ~300 s.

## Areas against the nearest kit cells

| cell | area (um2) | nearest kit cells (um2) | ratio |
|---|---|---|---|
| if_sync | 50.80 | dfrbp_1 52.62, dlhq_1 30.84 | 0.97 x dfrbp_1, 1.65 x dlhq_1 |
| if_sense | 36.29 | dlhq_1 30.84 | 1.18 x dlhq_1 |
| cmos_icg | 36.29 | lgcp_1 27.22 | 1.33 x lgcp_1 |
| cmos_clkmux2 | 61.69 | mux2_1 18.14 | 3.40 x mux2_1 (which is not glitch-aware) |

## Typical delays (ns) at input slew 0.0966 ns, load 0.0234 pF; typ / slow / fast

| arc | rise | fall | rise transition | fall transition | kit arc, typ rise / fall |
|---|---|---|---|---|---|
| cmos_icg CLK->GCLK | 0.304 / 0.463 / 0.204 | 0.202 / 0.309 / 0.141 | 0.291 / 0.453 / 0.185 | 0.142 / 0.239 / 0.096 | lgcp_1 CLK->GCLK 0.175 / 0.154 |
| if_sync PC->Y | 0.095 / 0.137 / 0.071 | 0.101 / 0.153 / 0.073 | 0.168 / 0.227 / 0.132 | 0.167 / 0.248 / 0.133 | - |
| if_sync PC->Y_N | 0.098 / 0.143 / 0.072 | 0.095 / 0.138 / 0.070 | 0.176 / 0.241 / 0.137 | 0.159 / 0.232 / 0.130 | - |
| if_sense EN->Q | 0.231 / 0.357 / 0.158 | 0.381 / 0.622 / 0.260 | 0.165 / 0.254 / 0.106 | 0.281 / 0.471 / 0.193 | dlhq_1 GATE->Q 0.251 / 0.252 |
| if_sense A->Q | 0.227 / 0.345 / 0.158 | - | 0.165 / 0.254 / 0.106 | - | dlhq_1 D->Q 0.277 / 0.246 |
| if_sense A_N->Q | - | 0.379 / 0.615 / 0.261 | - | 0.281 / 0.471 / 0.193 | - |
| cmos_clkmux2 A0->X | 0.227 / 0.350 / 0.158 | 0.284 / 0.452 / 0.196 | 0.149 / 0.231 / 0.096 | 0.258 / 0.434 / 0.177 | mux2_1 A0->X 0.183 / 0.204 |
| cmos_clkmux2 A1->X | 0.218 / 0.334 / 0.151 | 0.281 / 0.449 / 0.193 | 0.151 / 0.234 / 0.098 | 0.257 / 0.434 / 0.177 | mux2_1 A1->X 0.182 / 0.204 |

## Setup / hold (ns), typ, at slews 0.0186 ns on both pins (in brackets: 0.516 ns on both)

| pin | related edge | check | data rising | data falling |
|---|---|---|---|---|
| cmos_icg/GATE | CLK rise | setup | 0.049 (0.387) | 0.025 (0.136) |
| cmos_icg/GATE | CLK rise | hold | -0.039 (-0.380) | -0.017 (-0.128) |
| if_sync/D | PC rise | setup | 0.160 (0.479) | 0.175 (0.496) |
| if_sync/D | PC rise | hold | 0.049 (0.490) | 0.012 (0.403) |
| if_sync/D | PC fall | hold | -0.031 (-0.861), both clamped (see below) | -0.031 (-0.861) |
| if_sense/A | EN fall | setup | 0.212 (0.418) | - |
| if_sense/A | EN fall | hold | -0.081 (-0.310) | - |
| if_sense/A_N | EN fall | setup | 0.217 (0.402) | - |
| if_sense/A_N | EN fall | hold | -0.113 (-0.354) | - |
| cmos_clkmux2/S | A0 rise | setup | -0.002 (0.021) | 0.101 (0.184) |
| cmos_clkmux2/S | A0 rise | hold | 0.025 (0.019) | -0.030 (-0.080) |
| cmos_clkmux2/S | A1 rise | setup | 0.042 (0.150) | 0.030 (0.085) |
| cmos_clkmux2/S | A1 rise | hold | 0.020 (-0.005) | 0.047 (0.325) |

if_sync's hold after PC falls matters for slow (adiabatic) PC ramps: at PC slew 2.5074 ns (4.2 ns
ramp) and D slew 0.0186 ns it is +1.43 ns (D rising) / +1.38 ns (falling) at typ: D must stay
until PC is nearly at 0, as docs/cmos.md says.

Input capacitance (typ, pF): if_sync D 0.0090, PC 0.0088; if_sense A 0.0017, A_N 0.0017, EN
0.0037; cmos_icg CLK 0.0044, GATE 0.0056; cmos_clkmux2 A0 0.0049, A1 0.0054, S 0.0073. Leakage
(typ, mean over the states): 159, 185, 157, 304 pW.

## Checks run

| check | result (this run) | damaged input |
|---|---|---|
| check_regen.py (full) | 6 files identical after a second full characterisation | a copy with one digit changed: reported |
| check_sta.py | OpenSTA 3.1.0 reads each of our files with the kit's of the same corner, no error or warning; paths clk_a -> cmos_clkmux2 -> cmos_icg -> dfrbp_1 -> if_sync (setup vs PC), pc -> if_sync -> if_sense -> inv_1 -> dfrbp_1 (max and min), if_sense setup, cmos_icg clock-gating check, at 3 corners: all reported | typ file with one `}` removed: sta error, exit 1 |
| check_arcs.py | 24 comparisons (4 cells x 3 corners x 2 points), worst delay -2.6 % (if_sync fast, off-grid), worst transition +2.7 % | typ if_sense EN->Q cell_rise at (0.3294 ns, 0.0648 pF) halved: -50.0 %, exit 1; cmos_icg CLK->GCLK row halved: -50.0 % / -25.7 %, exit 1 |
| check_lefgds.py | 4 macros, 65 pin rectangles, 0 errors | CLK rect moved 0.48 um: exit 1; pin GATE removed from the LEF: "GDS pin GATE on Metal2 has no LEF pin rectangle", exit 1 |
| check_verilog.sh | iverilog -g2012 -Wall clean with and without -gspecify / USE_POWER_PINS; testbench passes | icg latch made transparent-high: testbench fails |
| yosys read_liberty -lib | reads all four cells (for ORFS synthesis) | - |

## What does not work, or only partly

- **Drive strength.** The cells keep the template's four-track widths (NMOS 0.42 / PMOS 0.79 um),
  so they are slower than the kit's nearest cells (cmos_icg 1.7 x lgcp_1 rise) and their
  outputs pass the kit's max_transition (2.5074 ns) above about 0.2 pF: cmos_icg GCLK rise
  3.40 ns, if_sense Q fall 3.04 ns, cmos_clkmux2 X fall 3.02 ns, if_sync Y 3.1 ns at 0.3 pF.
  max_capacitance is still written as 0.3 pF (the characterised range); STA flags the slews.
- **if_sync is modelled as CMOS.** PC is a clock pin with ideal-ramp slews up to 2.5 ns; the
  charge for Y/Y_N comes from PC through the transmission gates, which Liberty cannot express:
  PC's pin capacitance (8.8 fF) excludes the Y load it drives, the internal power of PC->Y is
  the VDD energy alone, and STA's switching power of Y/Y_N (1/2 C V^2 per edge from the supply)
  is wrong for adiabatic operation, where most of that charge returns to PC.
- **if_sync hold after PC falls** is clamped where the bench cannot make it fail: for fast PC
  edges even a D change as PC starts to fall leaves the wrong output below 10 %; those entries
  hold -(ramp_D + ramp_PC)/2 ("D may change once PC starts falling"), not a measured limit.
  Clamped: typ 8 of 16 entries per table (PC slews 0.0186 and 0.516 ns), slow 8 (D rising) and
  12 (D falling, up to PC 1.263 ns), fast 4 (PC 0.0186 ns).
- **Constraint criteria** are this flow's (10 % delay push-out, 10 %-of-rail glitch), not the
  kit's unknown ones; setup+hold windows are consistent (e.g. cmos_icg GATE rise 0.049 + -0.039).
- **Not characterised:** min_pulse_width, recovery/removal (no such pins), CCS/noise, the
  power drawn from PC, when-conditions on internal state (the leakage and power `when`s use
  pins only; states that differ only internally are averaged), sf/fs corners.
- **Internal energies at the fastest input slews** carry a few % numerical noise (energy
  integrals of fast spikes; within 5 % of a 3 ps-step run on the points compared), delays ~2 ps.
- **Verilog timing checks** are left out under Icarus (`ifndef __ICARUS__`): Icarus does not
  support them and warns; other simulators get $setuphold.
- **Characterisation time** (~5 min on 8 cores) makes the full regeneration check too slow for
  every `make test`: the fast check (from the committed tables) and the arc re-simulation are
  the per-commit tests; the full check is for `make lib-check` / nightly.
