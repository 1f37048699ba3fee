# Unmet figures

Generated from reports/unmet.csv by flow/release/unmet.py (do not edit here). Every figure the
project set itself or was asked for and has not met; CI prints this list at the end of every run,
and `make release` refuses while it holds a row.

14 unmet figure(s).

| figure | target | measured | report | issue |
|---|---|---|---|---|
| Generator efficiency on the paper's load (MOS clamps) | >= 76 % (paper line 97) | four-phase pcg_q4_hv from VDD alone, real inductors and pads: 43.4 % typ / 45.4 % slow / 34.3 % fast at 2.2 mH Q_L 40, 56.2 / 61.6 / 41.9 % at Q_L 200, 37.1 % / 52.0 % at 1 mH (6.95 MHz); ring pcg_drv_hv 11.0 % typ; two-phase pcg_x2_hv 41.2 % / 51.7 % | reports/generator.md | #13 |
| 32-stage PFAL system energy per bit per stage from VDD | below the kit dfrbp_1 register at 32 stages, same footing | 51.35 fJ at 7.884 MHz (typ, extracted, converged, from the 1 us ramp) against the kit register at 32 flip-flops not finished (8 flip-flops: 60.16 fJ) | reports/chain.md | #13 |
| 512-stage PFAL system energy per bit per stage | <= 1/10 of the kit register | not measured: chain512 built, kit DRC 0 / LVS match, extracted, its system run unfinished; chain128 + 384 replicated stage loads does not start from the ramp (the ring latches) | reports/chain.md | #13 |
| Chain system generator swing (src/chain.rs: pcg_drv_hv + pcg_clamp_ref + pcg_ref + pcg_start) | -0.3 V .. VDD + 0.3 V after the ramp at every length and corner | starts from the 1 us ramp, phases in order, pattern ok; swing chain32 typ -0.282..1.451 V, slow -0.269..1.353 V, fast -0.270..1.544 V (within); chain8 typ -0.358..1.498 V and chain32 + 96 replicated stages -0.309..1.477 V: beyond -0.3 V (data-dependent ringing of the clamped phase) | reports/chain.md | #13 |
| Load-matched four-phase generator from one VDD (real inductor, pads) | built, kit-clean, above the ring's efficiency | pcg_q4_hv CDL and start check (3 corners, planted fault caught): 43.4 % typ on the paper's load, 33.1 % on the chain load (Q_L 40); quadrature holds only with the two inductors matched to within about 1 % (2 % unlocks); no layout yet, so no kit DRC/LVS | reports/generator.md | #13 |
| Test chip (make chip-signoff: full DRC with density 0 / LVS match; in CI) | 0 / match, in CI | kit DRC with density after the filler: 0 violations (846 s; geometry unchanged since); kit LVS: no match (490 s on chip_nofill.gds): 1595 of 1729 device pairs matched, all 134 unmatched inside kit io pads; the kit's own io cells fail the kit's deck alone and abutting (make chip-io-lvs, docs/chip.md): rppd in sg13g2_RCClampResistor/SecondaryProtection drawn without PolyRes (not extracted, IHP-Open-PDK #1218), rppd ps 0 vs 180n, ptap1 A/P of a square vs the real tie; no honest fix in the project; swapped pads caught by the pad check, not by LVS; not in CI (DRC 846 s + LVS 490 s); CI: the chip as etchphase chip --pads --seal builds it (filler included, 158 s), its pad, seal and fill checks, io-cell LVS cases | docs/chip.md | #12 |
| Two-phase PFAL family | signed off and characterised | two-phase: 5 pfal2 cells with MT drawn, kit DRC 0 / LVS match, in the abutment array, but not functional on two sinusoidal clocks (extracted, 10 MHz typ and slow; conventional PFAL 4 of 7 cycles); no function test, lib/char rows, Liberty, Verilog or datasheet; Figs. 7-8 sweeps and Tables 2-3 not done | reports/two-phase.md | #14 |
| 4-bit pipelined ECRL adder (etchphase chain --adder 4): block and system | placed, routed, kit DRC 0 / LVS match; every sum and carry of a pseudo-random stream right with its generator; energy per addition vs kit CMOS (converged, half options < 1 %); carry cut at bit 2 caught; a PFAL version | block: src/block.rs builds it (chain views byte-identical); ECRL 93.1 x 31.1 um and PFAL 92.6 x 31.1 um, route 0 violations, kit DRC 0, LVS match; the carry cut at bit 2 fails LVS against the good CDL and the system check (14/24 additions wrong). System on IDEAL four-phase clocks, not with its generator (the block has none): 24/24 additions right (cells and routed block, conv and half). Energy per addition at 10 MHz typ: ECRL 1325.4 fJ on extracted cells (logic 141.1 fJ from the clocks, interface 1184.2 fJ from VDD) vs kit CMOS 1328.7 fJ (schematic, unrouted); routed ECRL block 1616.8 fJ; PFAL 1271.9 / 1378.2 fJ. Missing: the run with its generator, a routed CMOS reference, other corners and rates | reports/adder.md | #14 |
| Kit fidelity: delay and transition vs the kit's Liberty (inv_1 / dfrbp_1 / lgcp_1) | median |err| < 2 % / worst < 5 % per cell | median 0.88 % (inv_1 0.52, dfrbp_1 1.69, lgcp_1 0.79) - met; worst inv_1 4.50 %, lgcp_1 4.24 % - met; dfrbp_1 12.88 % (Q rise_transition at 0.001 pF: 18.7 vs 21.5 ps) - not met | reports/kit-fidelity.md | #16 |
| Internal power per edge in the kit's split (V*(Q_VDD+Q_VSS)/2 - C_L*V^2/2) | per-edge entries as the kit books them; per cycle within 10 % | lgcp_1 per cycle worst 8.0 % (met: arc plus CLK pin = total, the kit's split); inv_1 median 3.7 %, worst 48.3 % at 0.3 pF (4.0 vs 2.7 fJ, 0.6 % of C_L V^2); dfrbp_1 median 54 %: the kit's Q arcs grow by V^2/2 per pF of load (the load's energy not taken off there), not matched | reports/kit-fidelity.md | #16 |
| Converged simulator options everywhere an energy or delay is reported (reltol and max step halved: < 1 %) | every figure | CMOS characteriser char2: reltol 1e-5, step limits ~1 ps; halved: inv_1/lgcp_1 move at most 0.99 % (tests/checks/kit_fidelity.py); lib/liberty, lib/char (adiabatic) and reports/vs-kit.md not regenerated on converged options | reports/vs-kit.md | #16 |
| CMOS Liberty completeness against the kit (issue 16) | min_pulse_width (latches, ICG), recovery/removal where a reset exists; pin capacitance and typ leakage explained; lib/liberty regenerated with the driver-shaped characteriser (char2) | min_pulse_width, recovery/removal not built; lib/liberty not regenerated with char2 (machine load 120-160: did not fit); typ leakage explained (the kit adds the gate current of inputs held high): kit cells now -3.6..-6.9 %; pin capacitance still +24..+33 % on kit cells (ours: the whole edge's pin charge / V; the kit's window not found) | reports/kit-fidelity.md | #16 |
| Whole-system energy per bit per stage at 32, 128, 512 stages on the same footing as the kit register (converged, pseudo-random, both extracted or both schematic) | measured and plotted | PFAL 8 / 32 stages 164.5 / 51.35 fJ, 128 represented 26.58 fJ, 128 extracted not finished; kit register 8 flip-flops 60.16 fJ, 32 not finished; 128 and 512 kit registers and 512 PFAL not measured; converged (conv vs half < 0.02 % both sides) | reports/chain.md | #13 |
| Test chip generator start-up with real inductors (parallel capacitance of the part) | starts from the supply ramp, typ/slow/fast | typ with pads: starts with ideal 1.377/1.5 mH (3.184 / 3.049 MHz, 40/40 and 46/46 bits, 27.0 / 25.9 uW; slow 3.204 MHz, 45/45) and with 0.3 pF across each L; latched with 0.1, 1, 2 and 4.22 pF (Bourns SDR1005-152KL, ramps 0.3-10 us); fast corner not run; pads as the kit netlist characterised (the devices in the run stop ngspice) | docs/test-plan.md | #12 |
