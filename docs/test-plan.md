# Test plan: the etchphase test chip (issue 12)

One page for the bench. Pads and nets: docs/chip.md. Expected values: the chip's core as a system
(the chip's own extracted chain32 with its generator and the chip's analog pads on the inductor nodes,
"The chip core as a system" below), and the blocks' figures from reports/generator.md and reports/chain.md.
Not simulated: bond wires, package, board and probes, and the digital pads' level shifting ("Not
simulated").

## Connect

| what | pads | value |
|---|---|---|
| IO supply | IOVDD, IOVSS (and IOVSS2) | 3.3 V, 0 V; the pad drivers and every pad's ESD diodes |
| pad ring logic | VDD, VSS | 1.2 V, 0 V (input buffers, level shifters of the digital pads) |
| core ground | VSS_CORE | 0 V (ground of both blocks; tie to VSS and IOVSS on the board) |
| adiabatic domain | VDD_ADB | 1.2 V through a current meter (SMU), ramped from 0 in about 1 us or slower |
| CMOS reference domain | VDD_REF | 1.2 V through its own current meter |
| inductors | L0: LX0-PC0, L1: LX1-PC1, L2: LX2-PC2, L3: LX3-PC3 | four equal inductors of about 1.4 mH. With the chip's pads on both ends of each (856..919 fF per node, simulated) the ring runs at about 3.2 MHz with 1.38 mH, not the 10 MHz of Eq. (2) on the chain's own load; measure the ring's frequency and scale L by (f_measured / f_wanted)^2. **The inductor's own parallel capacitance matters**: with a 1.5 mH power inductor of 2 MHz self-resonance (Bourns SDR1005-152KL: 4.2 pF across it) the simulated ring latched and did not start, at every ramp tried (below); use the parts with the least parallel capacitance |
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
| **chip core with its pads (1.377 mH)**: frequency, start-up after the ramp begins | **3.184 MHz, 1.88 us** | 3.204 MHz, 2.32 us | - | below |
| chip core with its pads: from VDD_ADB | **8486 fJ per cycle, 27.0 uW; 265 fJ per bit per stage** | 7013 fJ, 22.5 uW; 219 fJ | - | below |
| chip core with its pads: phase swing, lag | -0.30 .. 1.46 V, 88.9 .. 91.1 deg | -0.29 .. 1.35 V, 89.3 .. 90.8 deg | - | below |
| DOUT | DIN delayed by 8 cycles, every bit (chip core with pads: 40/40, slow 45/45) | | | reports/chain.md, below |

## The chip core as a system (simulated)

flow/chain/system.py on the chip's own chain32 (build/chip/chain: its 32 stages, if_sync, if_sense and the
generator pcg_drv_hv x 4, pcg_clamp_ref x 4, pcg_ref, pcg_start as routed for the chip, extracted by Magic, C
only; `make chip-system`), ngspice with the kit's models, options conv (reltol 1e-4, step at most T/100 or
T/150): VDD_ADB ramps 0 -> 1.2 V in 1 us, no initial condition; the ring must start by itself and keep its
order; a 7-bit pseudo-random pattern on DIN (clocked by PC2) must come out of DOUT 8 cycles later, bit for bit;
energy from VDD_ADB over 16 cycles once the chain is full. Pads (`--pads`): on each of LX0..3 and PC0..3 the
kit's sg13g2_IOPadAnalog (its SPICE netlist, characterised at the pad pin with IOVDD 3.3 V and the ring's VDD
on: DC current -0.5..2.5 V, and its capacitance, 255..287 fF over the swing, as its mean, 263 fF), the pad net's
wiring inside the io cell (421 fF, Magic), the bond pad (143 fF, Magic) and the chip's route from the pad to
the chain (28..92 fF, routed length times the platform's capacitance per um): 856..919 fF per node, typ.

| run (typ unless said) | inductor per phase | f | start-up after the ramp begins | swing, steady | phase lag | pattern | from VDD_ADB per cycle | per bit per stage | power | from IOVDD (pads) | run |
|---|---|---|---|---|---|---|---|---|---|---|---|
| no pads (the core alone) | 1.377 mH ideal | 6.353 MHz | 1.74 us | -0.275 .. 1.433 V | 86.0 .. 95.6 deg | 22/22 | 1684.4 fJ | 52.64 fJ | 10.70 uW | - | 1343 s |
| **pads** | 1.377 mH ideal | **3.184 MHz** | 1.88 us | -0.302 .. 1.461 V | 88.9 .. 91.1 deg | 40/40 | **8486.3 fJ** | **265.2 fJ** | **27.02 uW** | 0.47 fJ (1.5 nW) | 1580 s |
| pads, slow (ss, 1.08 V, 125 C, IOVDD 3.0 V) | 1.377 mH ideal | 3.204 MHz | 2.32 us | -0.289 .. 1.351 V | 89.3 .. 90.8 deg | 45/45 | 7012.8 fJ | 219.2 fJ | 22.47 uW | 25.5 fJ (0.08 uW) | 1603 s |
| pads, inductor's resistance | 1.5 mH + 6.3 ohm (the part's RDC max) | 3.049 MHz | 1.88 us | -0.300 .. 1.459 V | 88.9 .. 91.1 deg | 46/46 | 8507.1 fJ | 265.8 fJ | 25.94 uW | 0.49 fJ | 1427 s |
| same, the maximum time step T/200 instead of T/150 | 1.5 mH + 6.3 ohm | 3.049 MHz | 1.88 us | -0.300 .. 1.459 V | 88.9 .. 91.1 deg | 46/46 | 8507.1 fJ | 265.8 fJ | 25.94 uW | 0.49 fJ | 1386 s |
| pads, 0.3 pF across the inductor | 1.5 mH + 6.3 ohm, 0.3 pF | 2.712 MHz | 1.90 us | -0.305 .. 1.463 V | 89.4 .. 90.6 deg | 40/40 | 9960.0 fJ | 311.2 fJ | 27.01 uW | 0.55 fJ | 1240 s |
| pads, 0.1, 1 or 2 pF across the inductor | 1.5 mH + 6.3 ohm | **no oscillation**: PC0..PC3 latched (0.1 pF: 1.2, 0, 1.2, 0 V; 1 and 2 pF: 0, 1.2, 0, 1.2 V) | | | | | | | | | 2-4 min each |
| pads, **the real part**: Bourns SDR1005-152KL | 1.5 mH + 6.3 ohm, 4.22 pF across (its SRF 2 MHz min) | **no oscillation**: latched at 0, 1.2, 0, 1.2 V, with the supply ramp in 1 us, and again in 0.3, 3 and 10 us | | | | | | | | | 2-4 min each |

Swing after the ramp (the first cycles included): -0.275 .. 1.440 V without pads, -0.302 .. 1.490 V with,
-0.395 .. 1.443 V slow. The same run without pads on ngspice's KLU solver instead of Sparse: the same figures
to 0.002 % (952 s). Run times on the shared machine at load 70.

What the pads do: each node carries about 0.9 pF more than the chain's own line (185 fF), so the frequency
halves and the generator moves about 5 times the charge each cycle: the core takes 5 times the energy per
cycle (2.5 times the power at half the frequency). The pads' own leakage is nothing beside it (1.5 nW from
IOVDD, typ). The inductor's DC resistance (6.3 ohm) changes nothing but the frequency (through the larger
inductance, 1.5 mH), and that run gives the same figures with a finer time step.

**Start-up is marginal with the pads on.** With an ideal 1.377 or 1.5 mH the ring starts from the ramp (typ
and slow); with a capacitance across each inductor it latched at 0.1, 1, 2 and 4.22 pF and started at 0.3 pF:
the outcome is not monotonic in the capacitance, so the start-up hangs on details of the first cycles after
pcg_start's kick (at 1.61 us), not on a threshold. With the real part (4.22 pF) it latched at every ramp tried
(0.3, 1, 3, 10 us). On the bench: expect a latched ring (PC0..PC3 static at 0 1 0 1 or 1 0 1 0); cycle
VDD_ADB and vary the ramp (step 2 of "Measure"), and prefer inductors with the least parallel capacitance
(a mH part of 2 MHz self-resonance has 4 pF; the chip's own nodes have 0.9 pF). Whether the generator starts
with real inductors is not shown by simulation: the tests above say it may not.

Caveats of the pad model: the devices' capacitance is a constant (its mean over the swing): typ, it is at
most 24 fF (under 3 % of a node) off the characterised value; slow (125 C) the ESD diodes' capacitance rises to
589 fF at -0.3 V, so the slow row is less exact at the bottom of the swing. Why not the pad's devices in the run
itself: ngspice stopped ("timestep too small") with them, and with a capacitor following the table
(flow/chain/system.py, pad_load).

## Not simulated

Bond wires (about 1 nH per mm: nothing at a few MHz), the package, the board's traces and the probes (each
adds its capacitance to its node: scale L as above); the digital pads' level shifting of DIN and DOUT (the
simulation drives DIN and reads DOUT at the core); the fast corner with pads; the kit register in the chip
(reports/chain.md gives its figures); both clamp variants side by side (the chip has the chain's default).
