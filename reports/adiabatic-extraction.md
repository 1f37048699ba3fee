# Adiabatic tables: does Magic C-only extraction with pre_layout=0 miss the models' estimate?

Measured 2026-12-16 (typ, mos_tt, 1.20 V, 25 C; ngspice 45; Magic 8.3.629).

Issue 16, "Characterisation fidelity", last paragraph. In short: **no.** lib/char (Magic 8.3.629
C-only extraction, kit models with `pre_layout=0`) is the right setting. The roughly 20 % that
`pre_layout=1` adds to pfal_buf_x1's energy is gate capacitance from the model, computed from
`lov` and `dlq`. It is not wiring. Magic has no rule for it, and it should not: the kit's own
Liberty agrees with extraction + `pre_layout=0` and not with any `pre_layout=1` setting.
Putting the estimate on top of the extraction (variant d) counts it twice.
**lib/char needs no pre_layout correction.**

Scripts: `flow/extract_fidelity/` (fidelity.py, kit_pincap.py, check.py). CI: tests/checks/extraction_fidelity.py.
Extractor everywhere: Magic 8.3.629 with the kit's magicrc, the project's extract.py options
(`ext2spice lvs; hierarchy off; subcircuit top on; cthresh 0`); R+C is extract.py `--rc`.
klayout-pex is not installed and is not in the project's requirements
(flow/requirements.txt). By the README rule it was not installed, so the R+C comparison uses
Magic's extresist.

## 1. What pre_layout changes in the model

In `$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_parm.lib` (PSP 103, `rfmode=0`,
which is what the cells use), `pre_layout` appears in two parameters only:

| parameter | NMOS (sg13g2_lv_nmos_psp) | PMOS (sg13g2_lv_pmos_psp) |
|---|---|---|
| `lov`: gate overlap length, gives Cgso/Cgdo | 29.4 nm at 1, 20.4 nm at 0 | 25.3 nm at 1, 16.4 nm at 0 |
| `dlq`: CV length offset, gives the intrinsic gate charge | -13.7 nm at 1, -33.7 nm at 0 | -95.9 nm at 1, -125.9 nm at 0 |

- `cfrw` (outer fringe) does not depend on `pre_layout` when `rfmode=0`. It does only in the rf models.
- The junctions AS/AD/PS/PD are set in `sg13g2_moslv_mod.lib` (the `sg13_lv_nmos`/`_pmos`
  subcircuit) and do not depend on `pre_layout`. When `as<=0` the subcircuit estimates them from
  `z1=0.34u`/`z2=0.38u`; otherwise it uses the given values. **Magic writes as/ad/ps/pd for every
  device** (all 6 of pfal_buf_x1, and every device of the kit cells below). For example
  `X0 Y_N A_N PC VSUB sg13_lv_nmos ad=0.2289p pd=1.93u as=0.2289p ps=1.93u w=0.42u l=0.13u`.
  So the junctions are never estimated twice, whatever `pre_layout` is.

At the device level (ngspice AC at 1 MHz, S/D/B on AC ground, `fidelity.py`), `pre_layout=1` adds
to Cgg:

| device | Cgg, Vgs = 0 (pre 1 / 0) | Cgg, Vgs = VDD (pre 1 / 0) |
|---|---|---|
| nmos 0.42/0.13 | 0.556 / 0.434 fF (+28 %) | 0.848 / 0.626 fF (+35 %) |
| nmos 0.50/0.13 | 0.661 / 0.516 fF (+28 %) | 1.007 / 0.744 fF (+35 %) |
| pmos 1.00/0.13 | 1.084 / 0.752 fF (+44 %) | 1.642 / 1.023 fF (+60 %) |
| pfal_buf_x1, 6 devices summed | 4.60 / 3.41 fF (+1.20 fF) | 6.99 / 4.79 fF (+2.21 fF) |

This is gate capacitance of the device, and part of it depends on bias (through `dlq`). Magic's
extraction of the same cell has 1.78 fF between gate nets and source/drain nets in total. Almost
all of that is Metal1 routing (`Y`-`A` 0.200 fF, `Y_N`-`A_N` 0.200, `PC`-`Y` 0.356, `PC`-`Y_N`
0.368, `Y`-`Y_N` 0.365), and it is all there with either `pre_layout`. The kit's Magic deck
(`ihp-sg13g2-extract.tech`) has no poly-to-diffusion or poly-to-contact coupling rule. Its only
`allpoly` sidewall rule is poly to poly, and its comment says "device capacitances to substrate
are taken care of by the models". So Magic could not be the source of a second copy of the
estimate. The open question was the other way round: is it missing something the estimate
stands for? Section 3 answers that.

## 2. pfal_buf_x1 and pfal_xor2_x1: energy per cycle, typ, 10 MHz

Bench: lib/char's own (flow/char/bench.py). Ideal levels drive two stages of pfal_buf_x1, which
drive the DUT, which drives one pfal_buf_x1 load, plus 0 or 50 fF per rail. Every cell of the bench
uses the same netlist variant. The energy is the DUT's PC2 and well supply over 8 measured cycles.
Options: reltol 1e-4, abstol 1e-15, vntol 1e-8, chgtol 1e-18, maximum step T/1000. "conv" is the
change when reltol and the maximum step are both halved.

| variant | netlist (every cell of the bench) | pre_layout | E, 0 fF (fJ/cycle) | vs c | E, 50 fF (fJ/cycle) | vs c |
|---|---|---|---|---|---|---|
| a | schematic (cdl/) | 1 | 0.3788 | -18.1 % | 9.726 | -2.0 % |
| b | schematic | 0 | 0.2797 | -39.5 % | 9.440 | -4.9 % |
| **c** | **Magic C only (lib/char)** | **0** | **0.4624** (conv 0.007 %) | | **9.929** (conv 0.002 %) | |
| d | Magic C only | 1 | 0.5751 | +24.4 % | 10.223 | +3.0 % |
| e | Magic R+C (extresist) | 0 | 0.4625 | +0.0 % | 9.941 | +0.1 % |
| f | Magic R+C | 1 | 0.5752 | +24.4 % | 10.235 | +3.1 % |
| c-noarea | Magic C only, as/ad/ps/pd deleted (planted fault) | 0 | 0.4527 | -2.1 % | 9.911 | -0.2 % |

pfal_buf_x1 only (16 simulations, 6816 s wall on a machine at load 70-170). **pfal_xor2_x1 was
not measured.** Its run (a-e, 0 fF) was started but stopped unfinished after 63 min, to leave the CPU
to the pfal_buf_x1 run and the CI test before the deadline. lib/char has pfal_xor2_x1 at 2.655 fJ
(c setting, default tolerances). Rerun with
`fidelity.py --cells pfal_xor2_x1 --fault strip-areas --converge-variants c`.
The CI test's own run of pfal_buf_x1 (a fresh drawing and extraction) gave the same figures:
c 0.46237, c at halved tolerances 0.46233, d 0.57506, e 0.46247 fJ.

Reading:
- **(c) vs (e): R+C = C only.** They agree within 0.03 % at 0 fF and 0.12 % at 50 fF. This is by construction for the capacitance,
  because extract.py takes every C of the R+C netlist from the C-only run (magic issue #550). The
  extracted resistance (at most 28 ohm a segment) changes nothing. So R+C cannot settle the
  question, and klayout-pex was not available. The independent reference is the kit's Liberty
  (section 3).
- **(d) vs (c): +24.4 % at 0 fF (0.113 fJ, which is 19.6 % of d), +3.0 % at 50 fF.** This is the "about 20 %" of the issue. It is exactly the model's
  gate estimate of section 1, on the DUT's own gates and on the gates of the load it drives.
- **(a) vs (c).** lib/char is above the schematic at `pre_layout=1`. Magic's wiring and
  its larger junction geometry (0.545 um drain extensions against the model's 0.34 um default)
  add more than removing the estimate takes away.
- Planted fault, as/ad/ps/pd deleted from the extraction (c-noarea): -2.1 % at 0 fF. The model's
  0.34 um default replaces Magic's junctions. The junction
  geometry matters, and Magic writes it.

## 3. The outside reference: the kit's own cells against the kit's Liberty

kit_pincap.py extracts six kit cells from `sg13g2_stdcell.gds` with the same Magic script. It
simulates the input pin capacitance four ways and compares with `capacitance` in
`sg13g2_stdcell_typ_1p20V_25C.lib`, which comes from IHP's characterisation. Bench: pin driven
0 -> 1.2 V -> 0 with 40 ps edges, other inputs non-controlling, output unloaded, C = edge
charge / 1.2 V averaged over rise and fall. Options reltol 1e-5, maximum step 1 ps.

| kit cell, pin | Liberty (fF) | schematic pre_layout=1 | schematic pre_layout=0 | Magic C pre_layout=0 | Magic C pre_layout=1 |
|---|---|---|---|---|---|
| inv_1 A | 2.867 | 3.749 (+31 %) | 2.662 (-7 %) | 3.095 (+8 %) | 4.182 (+46 %) |
| inv_2 A | 5.675 | 6.719 (+18 %) | 4.545 (-20 %) | 5.976 (+5 %) | 8.150 (+44 %) |
| buf_1 A | 2.263 | 2.798 (+24 %) | 1.987 (-12 %) | 2.639 (+17 %) | 3.450 (+52 %) |
| nand2_1 A | 2.886 | 3.749 (+30 %) | 2.662 (-8 %) | 3.309 (+15 %) | 4.395 (+52 %) |
| nor2_1 A | 3.041 | 3.603 (+19 %) | 2.556 (-16 %) | 3.045 (+0 %) | 4.093 (+35 %) |
| xor2_1 A | 5.745 | 5.778 (+1 %) | 4.037 (-30 %) | 4.906 (-15 %) | 6.649 (+16 %) |
| median abs. error | | 21.1 % | 14 % | **11.3 %** | 44.7 % |

- Magic C-only at `pre_layout=0` is the closest of the four (median |error| 11.3 %, signed errors
  -15 % to +17 %).
- With the estimate on top (`pre_layout=1` on the extraction) every cell is 16-52 % high.
- If Magic were missing what the estimate stands for, Magic at `pre_layout=0` would fall below the
  Liberty by about the size of the estimate (sch1 - sch0: 1.1 fF on inv_1, 38 % of its Liberty
  value). It does not: on five of six cells it is at or above the Liberty.
- Limit: the bench is not IHP's pin capacitance bench (slew and load are unknown). The remaining
  ±15 % spread is that difference, and no claim is made below it. The gap between `pre_layout=0`
  and `pre_layout=1` (30-40 points) is far larger than that spread.
- Side result for the CMOS side of issue 16: the kit's schematic at the default `pre_layout=1` is
  21 % high in median. That fits the "+16 % median pin capacitance, cause not found" of the
  project's CMOS characterisation on schematic netlists. The likely cause is `pre_layout=1` on
  schematic netlists. It was not checked on that code: it belongs to the CMOS characterisation's
  owner.

## 4. Answer and correction

- **No, Magic's C-only extraction with `pre_layout=0` does not miss what the estimate adds.**
  `pre_layout=1` models gate overlap and CV length as if no extraction followed. An extraction
  that carries the wiring and junction geometry, which is what Magic writes, goes with
  `pre_layout=0`. The kit's Liberty agrees with exactly that combination.
- The about 20 % is the size of the double count you get by leaving Magic's netlists at the
  models' default (d). The extract README notes that Magic's netlists run at that default unless the
  bench changes them. flow/char/bench.py `post_layout()` does change them, and has to keep doing so.
- **lib/char: no correction for pre_layout.** One difference remained, and it was not about
  extraction: lib/char's typ pfal_buf_x1 10 MHz 0 fF row was 0.466 fJ at ngspice's default
  tolerances with a T/800 step; converged it is 0.4624 fJ (-0.8 %), and the 50 fF row 9.936 against
  9.929 fJ. Since 2026-12-16 lib/char is made with converged options (flow/char/bench.py
  TOLERANCES `conv`, checked in CI with the tolerances halved): the rows now read 0.462 and
  9.929 fJ, as here.
- For the two-column comparisons (reports/vs-kit.md): the kit side uses schematic netlists at
  `pre_layout=1`, so its gate loads carry the estimate (+21 % pin capacitance against the kit's
  Liberty here). The footing is not the same as the PFAL side's extraction + `pre_layout=0`.

## 5. Checks (CI: tests/checks/extraction_fidelity.py)

pfal_buf_x1 is drawn and extracted afresh and simulated at 10 MHz, 0 fF, with variants c, d, e
(and c again at halved tolerances). The six kit cells are extracted and simulated as above.
`flow/extract_fidelity/check.py` asserts:
F1 every extracted device has as/ad/ps/pd; F2 |e/c - 1| < 1 %; F3 d/c - 1 > 10 % with no added load; F4 convergence
< 1 %; K1 Magic `pre_layout=0` median |error| against the kit Liberty < 15 %; K2 that error is below
Magic `pre_layout=1`'s and the schematic `pre_layout=1`'s.

Planted faults (tests/cases/extract_fidelity/faults.toml), each required to break its relations:
the extraction with as/ad/ps/pd removed, simulated again, must move the energy by more than 1 %
and fail F1; R+C energy x1.02 must fail F2; the estimate not applied (d := c) must fail F3; a 2 %
convergence change must fail F4; the kit's mag0/mag1 swapped must fail K1 and K2.

Regenerate: `python3 flow/extract_fidelity/fidelity.py --fault strip-areas --converge-variants c --json F.json`,
`python3 flow/extract_fidelity/kit_pincap.py --json K.json`,
`python3 flow/extract_fidelity/check.py --fidelity F.json --kit K.json`.

CI test wall time, measured once: 2849 s (PASS, all five faults caught) with the machine at load
average 60-170 on 8 cores (29 min of CPU). A single bench simulation of pfal_buf_x1 took 14 s
alone on a quieter machine earlier the same day. The test runs 7 such simulations in two parallel
waves, plus 24 short kit-cell runs and 8 Magic runs. That is an estimate of about 1-1.5 min on an
idle machine. **That figure was not measured**; measure it before relying on the < 2 min budget.
