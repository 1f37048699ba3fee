# Test plan: the etchphase test chip (issue 12)

One page for the bench. Pads and nets: docs/chip.md. Expected values are simulations of the blocks as
the reports give them (reports/generator.md: the generator pcg_drv_hv + pcg_clamp_ref + pcg_start on the
paper's load; reports/chain.md: the 32-stage chain with its generator and the kit register); the chip as a
whole (pads, bond wires, the chain with this generator) has not been simulated (see "Not simulated").

## Connect

| what | pads | value |
|---|---|---|
| IO supply | IOVDD, IOVSS (and IOVSS2) | 3.3 V, 0 V; the pad drivers and every pad's ESD diodes |
| pad ring logic | VDD, VSS | 1.2 V, 0 V (input buffers, level shifters of the digital pads) |
| core ground | VSS_CORE | 0 V (ground of both blocks; tie to VSS and IOVSS on the board) |
| adiabatic domain | VDD_ADB | 1.2 V through a current meter (SMU), ramped from 0 in about 1 us or slower |
| CMOS reference domain | VDD_REF | 1.2 V through its own current meter |
| inductors | L0: LX0-PC0, L1: LX1-PC1, L2: LX2-PC2, L3: LX3-PC3 | four equal inductors; Eq. (2) with the chain's load gave 1.38 mH for 10 MHz (reports/chain.md); each PC pad adds its own capacitance (analog pad, bond pad, bond wire, probe): measure the ring's frequency and scale L by (f_measured / f_wanted)^2 |
| phase probes | PC0..PC3 | high-impedance probes (< 1 pF, 10 MOhm) or none; a probe's capacitance is part of the phase's load |
| chain data | DIN (in), DOUT (out) | 3.3 V logic at the pads (IOVDD); DIN changes while PC3 waits (a quarter period after PC3 starts to fall) |
| reference | RCLK0, RCLK1, RSEL, REN, RDIN in, RDOUT out | 3.3 V logic; RSEL = 0 takes RCLK0, REN = 1 lets the clock through |

## Measure

1. Pad ring alone: VDD_ADB = VDD_REF = 0 V. IOVDD and VDD currents are the ring's standing current.
2. Generator start: ramp VDD_ADB 0 -> 1.2 V. The generator has started when PC0..PC3 show four trapezoids at
   one frequency, each following the one before by a quarter period (PC0 -> PC1 -> PC2 -> PC3), and the
   VDD_ADB current steps from the latch's leakage to its running value. A ring that latches shows PC0..PC3
   static at 0 1 0 1 (or 1 0 1 0) and no oscillation: ramp down and up again, or ramp slower.
3. Chain: a pseudo-random pattern on DIN at the ring's frequency; DOUT repeats it 8 cycles later (32 stages,
   4 per cycle). Count the bits right over at least 1000 bits.
4. Supply currents, each alone: I(VDD_ADB) with DIN static and with the pattern; I(VDD_REF) with the
   reference clocked at the ring's frequency, REN = 1, the same pattern on RDIN; I(VDD_REF) with REN = 0
   (clock gated: the register's leakage and the mux); RSEL switches between two clock sources.
5. Per bit per stage: E = I x 1.2 V / (f x 32) for each domain; the comparison of reports/chain.md.

## Expected (simulation)

| quantity | typ (tt, 1.20 V, 25 C) | slow (ss, 1.08 V, 125 C) | fast (ff, 1.32 V, -40 C) | source |
|---|---|---|---|---|
| generator frequency, paper's load (1 mH, 500 fF, 2 MOhm) | 5.60 MHz (5.35 extracted) | 5.86 MHz (5.57 extracted) | - | reports/generator.md, pcg_drv_hv + pcg_clamp_ref |
| generator supply power, paper's load | 15.4 uW | 14.3 uW | - | same |
| phase swing | -0.28 .. 1.44 V (extracted) | -0.27 .. 1.31 V | -0.27 .. 1.54 V | same, start from a 1 us ramp |
| start-up after the ramp begins | 1.79 us (extracted) | 2.21 us | 1.49 us | same |
| phase lag PC(k) -> PC(k+1) | 88.7 .. 92.1 deg | 89.4 .. 92.5 deg | 83.9 .. 95.0 deg | same |
| 32-stage chain + its generator, from VDD | 1338 fJ per cycle, 11.97 uW at 8.95 MHz (the chain's earlier generator: pcg_drv + pcg_clamp_gs) | - | - | reports/chain.md |
| kit register (32 x dfrbp_1), from VDD | 911.6 fJ per cycle, 8.16 uW at 8.95 MHz | - | - | reports/chain.md |
| DOUT | DIN delayed by 8 cycles, every bit | | | reports/chain.md |

## Not simulated

The chip as a whole: the chain with the generator it now has (pcg_drv_hv + pcg_clamp_ref + pcg_start), the
analog pads' capacitance and leakage on PC0..PC3 and LX0..LX3, the bond wires, and the IO pads' level
shifting of DIN/DOUT. Until that runs (a system simulation of the chip core as in reports/chain.md,
extracted), the table above gives the blocks' figures, and the frequency on silicon will be lower than on
the paper's load by the pads' capacitance.
