# The chain: a PFAL shift register with its on-chip four-phase generator

Regenerate: `make chain-system chain-report` (flow/chain/; `make chain8 chain32` for the build and sign-off
alone). The chain is placed and pre-wired by construction (`etchphase chain`: stages, taps, if_sync, if_sense
and the shipped generator: four pcg_drv_hv, four pcg_clamp_ref, their references made on chip by pcg_ref
(cdl/pcg_ref.cdl), pcg_start on PC0; the phase tracks' Via2 drops, the Metal4 straps of VSS, VDD and
PC0..PC3), OpenROAD routes the data nets, KLayout merges, the kit's DRC and LVS sign off, Magic extracts
(C only, cthresh 0), ngspice simulates the whole system from the one VDD and four external inductors.

## Build and sign-off

| chain | construct | OpenROAD route | kit DRC (all rules, --no_density) | kit LVS | devices extracted |
|---|---|---|---|---|---|
| chain8 | 8 stages in 1 adiabatic row(s) + 6 CoreSite rows, 22 instances, 138.7 x 30.2 um | 0 violations, 44.2 s | 0 violations, 92.2 s | match, 6.1 s | 980 |
| chain32 | 32 stages in 2 adiabatic row(s) + 6 CoreSite rows, 50 instances, 138.7 x 37.8 um | 0 violations, 383.4 s | 0 violations, 158.9 s | match, 6.4 s | 1124 |
| chain128 | 128 stages in 8 adiabatic row(s) + 6 CoreSite rows, 164 instances, 138.7 x 83.2 um | 0 violations, 410.2 s | 0 violations, 167.4 s | match, 7.8 s | - |
| chain512 | 512 stages in 32 adiabatic row(s) + 6 CoreSite rows, 620 instances, 138.7 x 264.6 um | 0 violations, 771.7 s | 0 violations, 207.3 s | match, 11.7 s | 1700 |

The kit register (flow/chain/cmos_reg.py: N x sg13g2_dfrbp_1, RESET_B on sg13g2_tiehi, placed, clock tree
by OpenROAD CTS with kit buffers, routed, merged with the kit's GDS, kit LVS, Magic extraction as the chain):

| register | OpenROAD route | cells | kit LVS |
|---|---|---|---|
| cmos_reg8 | 0 violations | 3 buf_4, 8 dfrbp_1, 1 tiehi | match |
| cmos_reg32 | 0 violations | 9 buf_4, 32 dfrbp_1, 1 tiehi | match |
| cmos_reg128 | 0 violations | 49 buf_4, 128 dfrbp_1, 1 tiehi | match |

Run times above are wall times on the shared 8-core machine under other engineers' load (the 8-stage
chain routes in about 4 s on an idle machine).

## The shipped generator, from a supply ramp

Bench (flow/chain/system.py): the extracted chain, four ideal inductors LX_k -> PC_k (Eq. (2) below), VDD
ramps 0 -> VDD in 1 us, no `.ic`, no `uic`: pcg_start holds PC0 low through the ramp and kicks it; the
references of the clamps come from pcg_ref on the same VDD. A 7-bit LFSR (XSPICE digital models, clocked by
PC2's rising VDD/2 crossing, so each bit changes while PC3 waits) drives DIN; DOUT must repeat DIN N/4
cycles later, bit for bit, from the start-up on. Start-up: from the ramp's start until every cycle of every
phase spans 90 % of its final swing. Order: every rising edge of PC(k+1) 45..135 degrees after PC(k)'s.
Swing limit -0.3 V .. VDD + 0.3 V (the PFAL cells' junctions). The slow and fast runs use the typ L.

| chain | corner | VDD (V) | start (us) | f (MHz) | lags (deg) | phase err (deg) | swing after ramp (V) | within limit | pattern |
|---|---|---|---|---|---|---|---|---|---|
| chain8 | typ | 1.20 | 1.72 | 7.990 | 85.0..97.0 | 8.9 | -0.358..1.498 | NO | ok 15/15 |
| chain32 | typ | 1.20 | 1.72 | 7.884 | 86.2..95.1 | 6.0 | -0.282..1.451 | yes | ok 16/16 |
| chain32 | slow | 1.08 | 2.14 | 8.087 | 85.7..95.3 | 7.4 | -0.269..1.353 | yes | ok 15/15 |
| chain32 | fast | 1.32 | 1.47 | 7.692 | 86.7..94.6 | 6.0 | -0.270..1.544 | yes | ok 19/19 |

The swing: chain32 stays inside the limit at the three corners, chain8 does not (-0.358 V at typ, also in
the test run at ngspice's default options). Measured on chain8: the steady minimum is about -0.25 V, but in
the periods around a 1 -> 0 change of the data the clamped low phase rings at about 100 MHz (minima 10 ns
apart) down to -0.36 V; pcg_ref's references ride on the clamps' gate coupling (VREFN 0.13 .. 0.26 V,
VDD - VREFP 0.10 .. 0.25 V over a period, against 0.146 / 0.199 V at DC). An ideal 1 pF on each reference
(a probe, not a design) steadied them but pulled their mean to 0.08 .. 0.13 V and left the swing at
-0.33 .. 1.53 V: a stiffer reference alone does not bring chain8 inside the limit. Not solved here
(reports/unmet.md).

## Extracted load and Eq. (2) (typ, Magic 8.3.629)

Each chain on four ideal trapezoidal clocks at 10 MHz (VDD constant, no ring): Ce is the charge a
phase line takes on its rising ramp over VDD; the four lines' energy per cycle is the logic's (one line alone
can show a negative figure: the tracks run side by side and their coupling hands energy from phase to
phase); Re = Vrms^2 / P, a quarter of the total per line. Eq. (2) (refs/bargagli-stoffi_resonant-90deg-
shifter-generator.txt line 56, full form, r_ds from pcg_drv_hv's operating point) gives L for 10 MHz;
the ring runs below it (Eq. (2) knows neither the clamps nor the drivers' input capacitance).

| chain | Ce PC0..PC3 (fF) | the four lines' energy per cycle (fJ) | Re (Mohm) | L (mH) | f measured (MHz) |
|---|---|---|---|---|---|
| chain8 | 263.2, 233.6, 240.5, 282.0 | 74.38 | 3.23 | 1.174 | 7.990 |
| chain32 | 352.7, 325.0, 328.1, 385.0 | 97.65 | 2.46 | 0.9017 | 7.884 |

## Whole-system energy per bit per stage

Everything from VDD over the last 8 periods of the run (every stage then holds pattern data): the generator (drivers,
clamps, pcg_ref, pcg_start), if_sync, if_sense, the stages, the wells. Not counted: the external inductors'
own loss (ideal here) and DIN's driver. The kit register: a 7-bit LFSR pattern on D (changing a quarter
period before each rising edge), an ideal clock at the PFAL ring's measured frequency on the clock-tree root
(the CTS buffers and every flip-flop take their energy from VDD; the clock source is not counted), energy over
8 cycles once every flip-flop holds pattern data; the last Q must repeat the pattern. Both sides extracted
(Magic, C only), both with the options `conv` below; typ.

| stages | PFAL system (fJ/bit/stage) | the phase lines on ideal clocks (fJ/stage) | f (MHz) | P total (uW) | efficiency | kit dfrbp_1 (fJ/bit/stage) | PFAL / kit |
|---|---|---|---|---|---|---|---|
| 8 | 164.51 | 9.297 | 7.990 | 10.51 | 5.65 % | 60.16 (run at 8.000 MHz: 60.16; standing power 13.6 nW moved to 7.990 MHz) | 2.73 |
| 32 | 51.35 | 3.052 | 7.884 | 12.95 | 5.94 % | not finished |  |
| 128 (32 extracted + 96 represented, L = 0.5157 mH) | 26.58 | | 7.433 | 25.29 | | not finished | |

![energy per bit per stage against stages](chain-energy.png)

## The per-stage load, replicated

flow/chain/energy.py: what one more stage adds to its phase line, from the load steps of chain8 and chain32: Ce_s 14.91, 15.24, 14.59, 17.16 fF (PC0..PC3) and 0.970 fJ per cycle (61.9 Mohm on its line at 10 MHz).
`system.py --extra-stages K --stage-load` hangs K/4 of them on each line as one capacitor and one resistor.

32 extracted + 96 represented stages (L = 0.5157 mH): 26.58 fJ per bit per stage at 7.433 MHz. The full 128-stage extraction's run (the same L) did not finish in this session, so the 5 % check is not shown.

## Simulator options and their convergence

`conv`: `.options method=gear reltol=0.0001 abstol=1e-14 vntol=1e-7 chgtol=1e-17`, largest time step T/100;
`half`: reltol and the largest step halved (5e-05, T/200). Every figure must move by less than 1 %. (A chain's `half` run takes Eq. (2)'s L to 7 digits from its `conv` run.)

| run | figure | conv | half | moved |
|---|---|---|---|---|
| PFAL chain8 system | energy per cycle from VDD (fJ) | 1316 | 1316 | -0.001 % |
| PFAL chain8 system | frequency (MHz) | 7.99 | 7.99 | -0.000 % |
| PFAL chain8 system | lowest line voltage after the ramp (V) | -0.3579 | -0.3579 | -0.009 % |
| PFAL chain32 system | energy per cycle from VDD (fJ) | 1643 | 1643 | -0.003 % |
| PFAL chain32 system | frequency (MHz) | 7.884 | 7.884 | -0.000 % |
| PFAL chain32 system | lowest line voltage after the ramp (V) | -0.2823 | -0.2823 | -0.006 % |
| kit register cmos_reg8 | energy per cycle (fJ) | 481.26 | 481.17 | -0.018 % |

chain512 is built and signed off (table above) and extracted (4004 devices, about 3300 instances after
merging), but its whole-system run was stopped unfinished in this session (the shared machine ran at a load
of 80 to 180); `make chain-system-512` runs it.
Represented instead (chain128 with 384 replicated stage loads, L = 0.2724 mH from Eq. (2)),
the ring does not start from the supply ramp: it latches with PC0..PC3 at 1.20, 0.00, 1.20, 0.00 V (not investigated
further; a likely cause: pcg_start's 5 to 13 ns kick on PC0 is too weak for a line of about 2.2 pF).
No 512-stage figure is measured.

## Targets (issue 13)

- Moonshot, 512 stages at most 1/10 of the kit register: not measured (above).

## Planted fault

`flow/chain/run.py --stages 8 --fault-stage 2`: stage 2's Via2 lands on PC3's track instead of PC2's. The
system simulation (the test's options: ngspice defaults) catches it: the ring does not oscillate. (The kit's LVS catches it too.)

![phases](chain-phases.png)

chain32 at typ, the last four periods (x in us from the plot's start; dashed: 0 V and VDD).

