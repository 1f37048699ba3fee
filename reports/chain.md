# The chain: a PFAL shift register with its on-chip four-phase generator

Regenerate: `make chain32 chain-system chain-report` (flow/chain/). The chain is placed and pre-wired by
construction (`etchphase chain`: stages, taps, the generator's drivers and clamps, if_sync, if_sense; the
phase tracks' Via2 drops, the Metal4 straps of VSS, VDD and PC0..PC3), OpenROAD routes the data nets,
KLayout merges, the kit's DRC and LVS sign off, Magic extracts, ngspice simulates the whole system.

## Build and sign-off

| chain | construct | OpenROAD route | kit DRC (all rules, --no_density) | kit LVS | total |
|---|---|---|---|---|---|
| chain8 | 8 stages in 1 adiabatic row(s) + 2 CoreSite rows, 20 instances, 88.8 x 15.1 um | 0 violations, 4.2 s | 0 violations, 25.1 s | match, 6.5 s | 36.1 s |
| chain32 | 32 stages in 2 adiabatic row(s) + 2 CoreSite rows, 48 instances, 88.8 x 22.7 um | 0 violations, 5.9 s | 0 violations, 36.8 s | match, 4.2 s | 47.2 s |

## Extracted load of each phase (chain32, typ; extractor: Magic 8.3.629)

The chain on four ideal trapezoidal clocks at 10.0 MHz: Ce is the charge a phase line takes on its
rising ramp over the supply; Re the resistance that would dissipate the energy the line takes per cycle
(Re = Vrms^2 / P). Each line carries its stages, its clamp, the drivers' inputs and its share of the wiring.

| phase | Ce (fF) | energy per cycle (fJ) | Re (Mohm) |
|---|---|---|---|
| PC0 | 182.7 | -26.527 | 8.02 |
| PC1 | 171.2 | 35.272 | 8.02 |
| PC2 | 184.2 | -38.066 | 8.02 |
| PC3 | 203.4 | 59.256 | 8.02 |

The four lines together take 29.93 fJ per cycle. One line's own figure can be negative: the
four tracks run side by side through every cell, and their coupling hands energy from phase to phase
every cycle without dissipating it. Re is therefore taken from the total, a quarter per line.

## Eq. (2) with the extracted load

refs/bargagli-stoffi_resonant-90deg-shifter-generator.txt line 56, full form, r_ds from pcg_drv's operating
point (flow/pcg/eq2.py): r_ds = 6.347e+04 ohm.

| case | L | Ce | Re | f0 |
|---|---|---|---|---|
| the paper's | 1 mH | 500 fF | 2 Mohm | 7.230 MHz |
| this chain | 1 mH | 185.4 fF | 8.02 Mohm | 11.74 MHz |
| this chain at 1MHz | 137.716 mH | 185.4 fF | 8.02 Mohm | 1MHz |
| this chain at 3MHz | 15.302 mH | 185.4 fF | 8.02 Mohm | 3MHz |
| this chain at 10MHz | 1.377 mH | 185.4 fF | 8.02 Mohm | 10MHz |

Chosen: 10.0 MHz. Why: with the chain's own load (185 fF per phase), 1 MHz would need
138 mH per phase and 3 MHz 15 mH; 10 MHz is the highest of the three
characterised frequencies and needs the smallest external inductors, and the cells are still adiabatic
there (docs/datasheets: pfal_buf_x1 0.47 fJ per cycle at 10 MHz against 0.30 at 1 MHz).
The run used L = 1.377 mH per phase, Eq. (2)'s value.
The ring ran at 8.946 MHz: below Eq. (2), which knows neither the clamps nor the drivers' own capacitance.

## The system

ngspice: the extracted routed chain (its 32 stages, if_sync, if_sense, the four pcg_drv and pcg_clamp_gs), four
ideal inductors from LX_k to PC_k, VDD 1.2 V, the ring started with PC0 at VDD (uic), a pseudo-random
bit pattern into DIN, timed to the measured ring (each bit changes while PC3 waits). The pattern must
leave if_sense (DOUT) 8 cycles later, bit for bit. The kit register gets the same pattern on a clock
of the ring's frequency; it must pass it too (the last Q, bit for bit), and its energy is taken over the cycles
in which every flip-flop holds pattern data, after the pattern has filled it.

| | PFAL chain with its generator | kit CMOS shift register |
|---|---|---|
| circuit | 32 x pfal_buf_x1 + if_sync + if_sense + 4 pcg_drv + 4 pcg_clamp_gs | 32 x sg13g2_dfrbp_1 (kit netlist) |
| data rate | 8.946 MHz (the ring's own frequency) | 8.946 MHz |
| pattern | correct: 20/20 bits | correct: 27/27 bits |
| energy per cycle | 1338.1 fJ from VDD | 911.6 fJ |
| energy per bit per stage | 41.81 fJ | 28.49 fJ |
| total power | 11.97 uW | 8.16 uW |

| generator | value |
|---|---|
| frequency | 8.946 MHz (Eq. (2): 10.0 MHz) |
| phase error | 5.9 deg, order PC0 -> PC1 -> PC2 -> PC3 |
| swing | -0.29 .. 1.56 V |
| start-up | 0.06 us |
| efficiency | 2.24 % |

Efficiency here: the energy the logic takes per cycle from ideal clocks at the same frequency (the load
step: 29.93 fJ) over the energy the system takes from VDD per cycle. The logic itself is
adiabatic (a fraction of a fJ per stage); the generator is not: its inverters conduct through both devices
around their switching point (Vtn + |Vtp| < 1.2 V), the clamps carry the inductor current while the lines
overshoot, and if_sync, if_sense and the wells draw their own. Part of that cost is fixed and shared by the
stages, so the energy per bit per stage falls with the chain length (next table).

## Energy per bit per stage against chain length

| stages | PFAL + generator (fJ) | of which the logic (fJ) | kit CMOS dfrbp_1 (fJ) | frequency (MHz) |
|---|---|---|---|---|
| 8 | 115.32 | 0.42 | 36.31 | 8.779 |
| 32 | 41.81 | 0.94 | 28.49 | 8.946 |

A straight line through the 8- and 32-stage runs: the system takes 784 fJ per cycle
whatever its length (the generator at rest, if_sync, if_sense) and 17.3 fJ more per stage (the logic's
own 0.94 fJ and, mostly, the larger current the ring carries into a larger load). Against the kit's
register (28.5 fJ per bit per stage at 32), the PFAL system would break even at about 70 stages; up to 32 stages, as measured, it does not.

## Planted fault

`flow/chain/run.py --fault-stage 2`: stage 2's Via2 lands on PC3's track instead of PC2's. The system
simulation's pattern check fails: 8/15 bits right (caught). (The kit's LVS catches it too.)

![phases](chain-phases.png)

![data](chain-data.png)

