# Unmet figures

Generated from reports/unmet.csv by flow/release/unmet.py (do not edit here). Every figure the
project set itself or was asked for and has not met; CI prints this list at the end of every run,
and `make release` refuses while it holds a row.

32 unmet figure(s).

| key | figure | target | measured | report | issue |
|---|---|---|---|---|---|
| gen-efficiency | Generator efficiency on the paper's load (MOS clamps) | >= 76 % (paper line 97) | four-phase pcg_q4_hv as drawn (Magic-extracted, with extracted pcg_start), from VDD alone, real inductors and pads: 41.0 % typ / 45.2 % slow / 30.5 % fast at 2.2 mH Q_L 40 (its CDL: 42.3 / 46.6 / 31.3 %); CDL at Q_L 200: 54.2 / 62.7 / 37.7 %; CDL at 1 mH (6.94 MHz): 36.3 % / 50.1 % (Q_L 40 / 200); ring pcg_drv_hv 11.0 % typ; two-phase pcg_x2_hv 41.2 % / 51.7 % | reports/generator.md | #13 |
| chain32-vs-kit | 32-stage PFAL system energy per bit per stage from VDD | below the kit dfrbp_1 register at 32 stages, same footing | 51.35 fJ at 7.884 MHz (typ, extracted, converged, from the 1 us ramp) against the kit register at 32 flip-flops not finished (8 flip-flops: 60.16 fJ) | reports/chain.md | #13 |
| chain512-moonshot | 512-stage PFAL system energy per bit per stage | <= 1/10 of the kit register | not measured: chain512 built, kit DRC 0 / LVS match, extracted, its system run unfinished; chain128 + 384 replicated stage loads does not start from the ramp (the ring latches) | reports/chain.md | #13 |
| chain-swing | Chain system generator swing (src/chain.rs: pcg_drv_hv + pcg_clamp_ref + pcg_ref + pcg_start) | -0.3 V .. VDD + 0.3 V after the ramp at every length and corner | starts from the 1 us ramp, phases in order, pattern ok; swing chain32 typ -0.282..1.451 V, slow -0.269..1.353 V, fast -0.270..1.544 V (within); chain8 typ -0.358..1.498 V and chain32 + 96 replicated stages -0.309..1.477 V: beyond -0.3 V (data-dependent ringing of the clamped phase) | reports/chain.md | #13 |
| chip-signoff | Test chip (make chip-signoff: full DRC with density 0 / LVS match; in CI) | 0 / match, in CI | kit DRC with density after the filler: 0 violations (846 s; geometry unchanged since); kit LVS: no match (490 s on chip_nofill.gds): 1595 of 1729 device pairs matched, all 134 unmatched inside kit io pads; the kit's own io cells fail the kit's deck alone and abutting (make chip-io-lvs, docs/chip.md): rppd in sg13g2_RCClampResistor/SecondaryProtection drawn without PolyRes (not extracted, IHP-Open-PDK #1218), rppd ps 0 vs 180n, ptap1 A/P of a square vs the real tie; no honest fix in the project; swapped pads caught by the pad check, not by LVS; not in CI (DRC 846 s + LVS 490 s); CI: the chip as etchphase chip --pads --seal builds it (filler included, 158 s), its pad, seal and fill checks, io-cell LVS cases | docs/chip.md | #12 |
| two-phase | Two-phase PFAL family | signed off and characterised | two-phase: 5 pfal2 cells with MT drawn, kit DRC 0 / LVS match, in the abutment array, but not functional on two sinusoidal clocks (extracted, 10 MHz typ and slow; conventional PFAL 4 of 7 cycles); no function test, lib/char rows, Liberty, Verilog or datasheet; Figs. 7-8 sweeps and Tables 2-3 not done | reports/two-phase.md | #14 |
| adder-system | 4-bit pipelined ECRL adder (etchphase chain --adder 4): block and system | placed, routed, kit DRC 0 / LVS match; every sum and carry of a pseudo-random stream right with its generator; energy per addition vs kit CMOS (converged, half options < 1 %); carry cut at bit 2 caught; a PFAL version | block: src/block.rs builds it (chain views byte-identical); ECRL 93.1 x 31.1 um and PFAL 92.6 x 31.1 um, route 0 violations, kit DRC 0, LVS match; the carry cut at bit 2 fails LVS against the good CDL and the system check (14/24 additions wrong). System on IDEAL four-phase clocks, not with its generator (the block has none): 24/24 additions right (cells and routed block, conv and half). Energy per addition at 10 MHz typ: ECRL 1325.4 fJ on extracted cells (logic 141.1 fJ from the clocks, interface 1184.2 fJ from VDD) vs kit CMOS 1328.7 fJ (schematic, unrouted); routed ECRL block 1616.8 fJ; PFAL 1271.9 / 1378.2 fJ. Missing: the run with its generator, a routed CMOS reference, other corners and rates | reports/adder.md | #14 |
| kit-fidelity-timing | Kit fidelity: delay and transition vs the kit's Liberty (inv_1 / dfrbp_1 / lgcp_1) | median |err| < 2 % / worst < 5 % per cell | median 0.88 % (inv_1 0.52, dfrbp_1 1.69, lgcp_1 0.79) - met; worst inv_1 4.50 %, lgcp_1 4.24 % - met; dfrbp_1 12.88 % (Q rise_transition at 0.001 pF: 18.7 vs 21.5 ps) - not met | reports/kit-fidelity.md | #16 |
| kit-fidelity-power | Internal power per edge in the kit's split (V*(Q_VDD+Q_VSS)/2 - C_L*V^2/2) | per-edge entries as the kit books them; per cycle within 10 % | lgcp_1 per cycle worst 8.0 % (met: arc plus CLK pin = total, the kit's split); inv_1 median 3.7 %, worst 48.3 % at 0.3 pF (4.0 vs 2.7 fJ, 0.6 % of C_L V^2); dfrbp_1 median 54 %: the kit's Q arcs grow by V^2/2 per pF of load (the load's energy not taken off there), not matched | reports/kit-fidelity.md | #16 |
| converged-everywhere | Converged simulator options everywhere an energy or delay is reported (reltol and max step halved: < 1 %) | every figure | CMOS characteriser char2: reltol 1e-5, step limits ~1 ps; halved: inv_1/lgcp_1 move at most 0.99 % (tests/checks/kit_fidelity.py); lib/liberty, lib/char (adiabatic) and reports/vs-kit.md not regenerated on converged options | reports/vs-kit.md | #16 |
| cmos-liberty-complete | CMOS Liberty completeness against the kit (issue 16) | min_pulse_width (latches, ICG), recovery/removal where a reset exists; pin capacitance and typ leakage explained; lib/liberty regenerated with the driver-shaped characteriser (char2) | min_pulse_width, recovery/removal not built; lib/liberty not regenerated with char2 (machine load 120-160: did not fit); typ leakage explained (the kit adds the gate current of inputs held high): kit cells now -3.6..-6.9 %; pin capacitance still +24..+33 % on kit cells (ours: the whole edge's pin charge / V; the kit's window not found) | reports/kit-fidelity.md | #16 |
| system-vs-length | Whole-system energy per bit per stage at 32, 128, 512 stages on the same footing as the kit register (converged, pseudo-random, both extracted or both schematic) | measured and plotted | PFAL 8 / 32 stages 164.5 / 51.35 fJ, 128 represented 26.58 fJ, 128 extracted not finished; kit register 8 flip-flops 60.16 fJ, 32 not finished; 128 and 512 kit registers and 512 PFAL not measured; converged (conv vs half < 0.02 % both sides) | reports/chain.md | #13 |
| chip-startup-real-inductor | Test chip generator start-up with real inductors (parallel capacitance of the part) | starts from the supply ramp, typ/slow/fast | typ with pads: starts with ideal 1.377/1.5 mH (3.184 / 3.049 MHz, 40/40 and 46/46 bits, 27.0 / 25.9 uW; slow 3.204 MHz, 45/45) and with 0.3 pF across each L; latched with 0.1, 1, 2 and 4.22 pF (Bourns SDR1005-152KL, ramps 0.3-10 us); fast corner not run; pads as the kit netlist characterised (the devices in the run stop ngspice) | docs/test-plan.md | #12 |
| shifter-driver-10x | Shifter driver of the brief (a CMOS inverter with pMOS W/L ten times nMOS W/L, sg13_lv) in the chain and the chip | the driver the chain and the chip ship meets it, or this row says why not and what was measured | pcg_drv (sg13_lv, MP1 3.00/0.13 against MN1 0.30/0.13 um: 10.0x) is drawn, signed off, characterised and in the ring tests (9.2 % typ with ref clamps); the chain and the chip use pcg_drv_hv instead (sg13_hv, MP1 59.00/0.45 against MN1 6.56/0.45 um: 9.0x) because it measured better (11.0 % typ); its ratio is set by the thick-oxide frame's fingers (100 pMOS of 0.59 um, 16 nMOS of 0.41 um); the hv sweep measured 10.93 % at 6.1x (16/64), 10.98 % at 9.0x (16/100), 10.79 % at 13.5x (16/150): no hv point at exactly 10x | reports/generator.md | #20 |
| clamp-gs-overshoot | Gate-tied-to-source clamp (pcg_clamp_gs) swing | -0.3 V .. VDD + 0.3 V (the template's junction limit) | ring of pcg_drv with pcg_clamp_gs on the paper's load: 0.400 V beyond VDD at typ, 0.374 V at slow (-0.277 / -0.249 V below 0: within); the chain and chip use pcg_clamp_ref (0.237 / 0.225 V beyond VDD) | reports/generator.md | #20 |
| pcg-cells-views | Liberty of every single-height cell, and each placed and routed in a block | pcg_drv_hv, pcg_start and pcg_x2_hv with Liberty at typ/slow/fast like pcg_drv and the clamps; pcg_x2_hv and pcg_q4_hv placed and routed in a block, kit DRC 0 / LVS match | no Liberty for pcg_drv_hv, pcg_start, pcg_x2_hv (lib/liberty/etchphase_pcg_*.lib hold pcg_drv, pcg_clamp_gs, pcg_clamp_ref, pcg_q4_hv, pcg_q4_trim only); pcg_drv_hv and pcg_start sit in the routed chain; pcg_x2_hv is signed off alone (kit DRC 0, LVS match) and never placed in a block; pcg_q4_hv has its Liberty (pin loads, leakage at typ/slow/fast) and is signed off alone and in the CMOS abutment array, never placed in a routed block (the chain gets it in issue 23); pcg_q4_trim has its Liberty (P/N loads at code 0, T0..T5 loads, leakage at typ/slow/fast) and is signed off alone and in the CMOS abutment array, never placed in a routed block | reports/generator.md | #20 |
| mt-swap-fault | Planted fault: the MT transistor's gate and source swapped must fail the two-phase function test | a test reads tests/cases/two_phase/mt_gate_source_swapped.toml and the two-phase function test fails on it | the recipe exists but no test reads it: there is no two-phase function test, because the pfal2 cells do not evaluate on two sine clocks (row two-phase) | reports/two-phase.md | #20 |
| energy-vs-period-corners | Energy per cycle falls as the period grows (1 MHz < 3 MHz < 10 MHz), every logic cell at every corner | energy at 1 MHz < 3 MHz < 10 MHz at no load, at typ, slow, fast, sf, fs | typ: all 21 logic cells; slow: 12 of 21 do not (pfal_buf_x1 0.611 / 0.436 / 0.482 fJ at 1 / 3 / 10 MHz: leakage at 125 C outweighs the adiabatic loss at 1 MHz); fast 2, sf 1, fs 2 do not (lib/char) | lib/char/slow.csv | #24 |
| planted-each-side | Every gate with a planted case just past its limit on each side and of each kind (e.g. 10.5 % off where 10 % is allowed, too fast and too slow) | every pass/fail limit of tests/ listed with cases just past it on each side that fail and one just inside that passes | most gates are shown to fail only on damage far past the limit, on one side (issue 24 lists them: re-simulation x1.2 / x0.5, CMOS arcs x0.5 only, convergence 1.8-2 %, kit XOR 0 / 0.02, LEF pin 0.48 um, spacing 10 nm, the adiabatic delay window ~150x the cell's own lag) | docs/brief.md | #24 |
| liberty-independent-check | Each Liberty entry type compared with an independent simulation (not the characteriser's code path), tight enough to catch a factor of 2, a swapped edge or sense, min for max | every entry type of every Liberty file re-simulated by an independent checker at typ and slow in CI | CMOS delay/transition/constraint arcs re-simulated (flow/liberty/check_arcs.py) and one adiabatic energy/delay per cell (flow/check/recheck_adiabatic.py); internal power, pin capacitance, leakage, timing sense, min-for-max, adiabatic transitions never independently checked (issue 26) | docs/brief.md | #26 |
| signoff-spec | One spec file holding the sign-off values (clock periods, port transitions and latencies, derates, limits, PVT-to-RC corner pairs), and a test comparing every SDC, Liberty limit and flow setting with it | the spec file exists and the test passes with its planted mismatches caught | no such file: phase period 100 ns in examples/orfs, 40 ns in flow/liberty/check_sta.py and flow/block/pnr.tcl; no derates; max_capacitance 0.3 pF contradicts max_transition 2.5074 ns (issue 27) | docs/brief.md | #27 |
| orfs-user-datapath | The library routes in a real block of the user's (ORFS, a mixed datapath with fan-out through if_sync), and the kit's LVS on ORFS's own GDS | a user's mixed datapath through ORFS with the five-line config.mk: CTS completes, no hold violation, kit DRC 0 / LVS match on 6_final.gds as ORFS writes it | CTS stops (ODB-0370) when one if_sync drives two adiabatic inputs; the phase clock leaks into CMOS data nets (14 hold violations, worst -0.125 ns); the kit's LVS fails on ORFS's own 6_final.gds without the project's text stripping (issue 28) | docs/orfs.md | #28 |
| cli-chip-pcg-chain | `etchphase chip`, `pcg` and `chain` as careful with a user's work as `cell` and `char` (bad input one line and exit 2, signals, locks, no run destroying another's results) | every case of issue 30 tested | chain --adder overwrites chain32's shared chain_cells; chip bad input gives tracebacks and partial folders, has no lock and no signal handling, dates from the wall clock; pcg eq2 --L 0 tracebacks, --L NaN prints nan (issue 30) | docs/brief.md | #30 |
| flow-package | Explicit imports, no path hacks: flow/ as one Python package, one place for the kit environment, ngspice and the cell functions | no sys.path edit in flow/ or tests/; one module per concern | 47 files of flow/ put folders on sys.path to import each other; two CMOS characterisers (flow/liberty/cells.py ~ char2/cells.py) (issue 33) | docs/brief.md | #33 |
| headline-figures-ci | Every headline figure of reports/ re-checked in CI by an independent simulation | each report's headline figures listed with a tolerance and re-checked in CI by a bench that shares no measuring code with the report | none is: reports/chain.md, generator.md, adder.md, vs-kit.md, two-phase.md, kit-fidelity.md and docs/test-plan.md are regenerated only by their make targets (issue 34) | docs/brief.md | #34 |
| interface-crossover | Interface cells (if_sync, if_sense) that do not burn crossover current on phase-slewed inputs | the interface's energy per cycle from VDD below the generator's in the 32-stage system | measured beside the project: 358.7 fJ per cycle from VDD in the interface against the generator's 230.5 fJ (32-stage chain on pcg_q4_hv, typ); reports/adder.md: 1184.2 of 1325.4 fJ per addition is the interface (issue 35) | reports/adder.md | #35 |
| q4-catalogue-inductors | pcg_q4_hv holds quadrature with catalogue inductors (+-10 %, 0-5 pF parallel capacitance) | every lag within 90 +- 20 deg over LB/LA 0.90..1.10 and 0..5 pF at typ, slow, fast | pcg_q4_trim on each tank (6-bit cap_cmim bank; its code from the tester's search, flow/pcg/trim_q4.py): at 0 pF every lag within 90 +- 20 deg over LB/LA 0.90..1.10 at typ (worst 82.8..97.2 deg), at the ends at slow (worst 79.4..100.6) and fast, and on the chain's unequal phases at slow (82.5..97.5; untrimmed 43.1..136.9); at 2 pF (two pcg_q4_hv in parallel, one does not run; two trims per tank) all five hold at typ (worst 83.3..96.8); at 5 pF (three pcg_q4_hv, no trim search: it needs about eight trims per tank) only LB/LA 1.00 holds (88.5..91.5 deg): typ 0.90 / 0.95 / 1.05 / 1.10 and the fast ends fail untrimmed, the slow ends do not start within 150 us (issue 22) | reports/generator.md | #22 |
| corners-all | `make corners-all`: the remaining corners fast, sf, fs, regenerated and checked like typ and slow, with their Liberty | lib/char fast, sf, fs regenerated in full and compared like typ and slow; Liberty (adiabatic, CMOS, pcg) at sf and fs too | CI regenerates the fast/sf/fs rows of three cells (pfal_buf_x1, ecrl_buf_x1, n2n2p_buf_x1: 360 fields equal, test_char_corners_subset); the full corners (~3 corners x 6 min x 3 cores) only in make corners-all; no sf/fs Liberty: adiabatic pin figures at sf/fs not measured (~1.5 CPU-min), CMOS sf/fs ~23 CPU-min more in make lib, and neither checkable like the others: OpenSTA links each corner with the kit's sg13g2_stdcell Liberty of that corner, and the kit ships none at sf/fs | docs/liberty-adiabatic.md | #20 |
| run-folder-per-worker | One run folder per worker: every parallel ngspice session in a folder of its own | no two ngspice processes of one run share a working folder | one thread per run and fixed seeds hold (tests/benchscan.py); but flow/char/char.py (the sessions of one corner), flow/liberty/adiabatic_bench.py, the Runner of flow/liberty/common.py and char2/common.py, and flow/liberty/check_arcs.py start several ngspice processes in one folder (each writes only files named for its own deck or session); giving each its own folder means regenerating and re-checking lib/char and lib/liberty | docs/brief.md | #20 |
| reports-regenerated | Every committed report and view that a make target writes equal to its regeneration in CI | each report CI can regenerate is compared with the committed one; the rest re-checked by a light case | compared now: reports/signoff.md, kit-xor.md, unmet.md, docs/datasheets pages and energy plots, lib/ views; not compared: reports/orfs.md (written per design, never compared), the four-phase section of reports/generator.md (CI runs the same start checks, asserts pass/fail counts only), reports/cmos-lib.md (its tables differ in wording from flow/liberty/summary.py in 21 of 37 lines), reports/adiabatic-extraction.md (only its relations checked), the datasheets' waveform plots (need a full char run) | docs/brief.md | #20 |
| ci-cpu-total | CPU total of .ci/run's children | about 150 CPU-min or less (a 2-core machine then needs ~75 min of wall) | 308.5 CPU-min (298.5 user + 10.0 system, clean clone of 54feb52, 2422 s wall, load 26-28 on 8 cores); the same run of 5eb7084's suite was 120.8 CPU-min on a quieter machine, and tests untouched since took 2.2-2.4x their wall then (the machine ~2.3x slower: scaled ~133 CPU-min); this issue added test_generator_q4_extracted (968 CPU-s here); issue 22 adds test_generator_q4_trim (7.0 CPU-min measured alone) and pcg_q4_trim's points to test_pcg_liberty | reports/ci.md | #21 |
| wall-clock-guards | Wall-clock timeouts in flow/ that can decide a verdict | every timeout a hang guard far past any run on a slow loaded machine, or a limit by count | flow/pcg/pcglib.run_deck's 900 s failed test_generator_q4_extracted under CI load (now a 6 h hang guard); still seconds-sized: flow/char/dc_physical.py 600 s, flow/chain/system.py characterisation 900 s, flow/openroad/place_mix.py 600 s, flow/orfs/run.py 600 s, flow/liberty/check_sta.py and adiabatic_check.py 300 s | docs/brief.md | #21 |
