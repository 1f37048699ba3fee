# etchphase

    make
    make test

`make` builds the tool (Rust, `cargo build --release --locked`) and writes every cell and view
under `build/`; `make test` runs the unit tests and the end-to-end tests against the kit's own
DRC and LVS (this is what `.ci/run` runs). Both need only what the machine already has: Rust and
cargo (crates from crates.io, pinned in Cargo.lock), the IHP SG13G2 kit under `$PDK_ROOT`
(default `/opt/pdk`), KLayout with `$PYTHON_EXE` (default `/opt/eda/bin/python3`, which has the
klayout module the kit's scripts need) and OpenROAD for the LEF read test.

etchphase generates a cell library of adiabatic logic (PFAL first; ECRL and 2N-2N2P to come) for
the IHP SG13G2 130 nm open kit, in a double-height template beside the kit's sg13g2_stdcell rows,
with every view a library user needs. It draws every layout itself; the kit's checkers are the judge.

## Use

    etchphase cell pfal_buf_x1 --out build/     # pfal_buf_x1.gds, .cdl, .lef
    etchphase cell --all --out build/cells      # every cell, a progress line each, cells.json
    etchphase cell --list                       # the cells
    etchphase array --all --abut 4x3 --out build/   # the abutment array (DRC test of abutment)
    etchphase signoff-set --out build/signoff   # every cell in its context row + the array
    etchphase row --cells adb_tap,pfal_buf_x1,adb_tap --name tap_pfal_buf_x1 --out build/x
    etchphase char --corner typ,slow            # characterisation (needs make extract), docs/characterisation.md
    etchphase chain --stages 32 --phases 4      # the chain's placement and construction wiring (flow/chain/run.py routes and signs off)
    etchphase pcg eq2                           # Eq. (2) of the generator paper with pcg_drv's operating point
    etchphase rules                             # the kit rule values the generator uses

The library: PFAL buf/inv (x1, x2), and2, or2, xor2, mux2; ECRL and 2N-2N2P buffers; adb_tap,
adb_fill_1/2/4, adb_decap_4/8 (double height, docs/cells.md); the single-height CMOS cells in the
kit's CoreSite rows: the power-clock generator's pcg_drv, pcg_clamp_gs, pcg_clamp_ref and the
interface cells if_sync, if_sense, cmos_icg, cmos_clkmux2 (docs/cmos.md). Sign-off of every cell:
reports/signoff.md.

Errors are one line on stderr with exit code 2 (bad input) or 1 (a cell fails the tool's own rule
check; its views are still written so the kit's checker can look at it). Files are written to a
temporary name and renamed, so nothing is left half-written. GDS dates come from
`SOURCE_DATE_EPOCH` when set (else 2000-01-01): the same input gives the same bytes.

## Make targets

| target | what | time on 8 cores |
|---|---|---|
| `make` | tool + every cell and view under build/ | ~20 s first build, then < 1 s |
| `make test` | cargo tests + tests/flow_tests.py: kit DRC/LVS of every cell and the array, planted faults (tests/cases/), kit XOR, CLI, LEF in OpenROAD, OpenROAD placement and rail check, extraction and function, DC test of the cells without logic, generator ring, chain8 end to end, CMOS views and block | ~6 min after the build |
| `make drc`, `make lvs`, `make signoff` | kit run_drc.py / run_lvs.py on every sign-off target in parallel; table in reports/signoff.md | ~1.5 min |
| `make kit-xor` | every cell against every kit cell in 8 orientations (reports/kit-xor.md) | ~5 s |
| `make extract` | Magic extraction of every cell, checked against its CDL (build/extract) | ~3 s |
| `make char` | `etchphase char --corner typ,slow`: ngspice, one session per corner -> lib/char/*.csv; the DC test of tap, fill and decap cells at every corner -> lib/char/physical.csv | ~4.5 min |
| `make corners-all` | the same at fast, sf, fs | ~4.5 min |
| `make datasheets` | docs/datasheets/ (plots with matplotlib from build/venv, made from flow/requirements.txt) | ~10 s |
| `make vs-kit` | reports/vs-kit.md: PFAL cells against the kit's nearest CMOS cells | ~70 s |
| `make verilog` | lib/verilog/etchphase_adiabatic.v from lib/char, and its testbench with planted faults | ~5 s |
| `make pcg-report` | the power-clock generator's sweep and report (reports/generator.md) | ~6 min |
| `make place-mix` | OpenROAD places every double-height cell beside kit cells (`-additional_sites AdbSite`), pdngen followpins, rail check (docs/template.md) | ~2 s |
| `make chain8`, `make chain32` | the chain: construct, OpenROAD route, merge, the block's LEF (OpenROAD's abstract, checked against the merged GDS's pins), kit DRC and LVS | ~1 min each |
| `make chain-system` | extraction and whole-system ngspice runs (8, 32 stages, planted fault, kit CMOS register, which must pass the pattern too) | ~26 min |
| `make chain-report` | reports/chain.md | ~10 s |
| `make docs` | docs/template.png, the dimensioned template drawing | ~2 s |

## Layout of the repository

| path | what |
|---|---|
| src/geom.rs | integer geometry (1 nm): rectangles, Manhattan paths, polygons, 8 orientations, regions |
| src/tech.rs | SG13G2 layer names and GDS numbers; rule values read from the kit's JSON by rule name |
| src/layout.rs | cells, shapes, pins, instances; contact arrays and via stacks sized from the rules |
| src/template.rs | the double-height template (docs/template.md) |
| src/cells/ | adiabatic.rs (the PFAL / ECRL / 2N-2N2P family generator), physical.rs (tap, fill, decap), cmos.rs (single-height CMOS cells); mod.rs is the cell list with each cell's spec |
| src/chain.rs, src/def.rs | the chain's placement and construction wiring, and DEF output |
| src/assembly.rs | rows of abutting cells and their CDL (written from the row's description), sign-off contexts, the abutment array |
| src/drc.rs | the tool's own fast rule checker (kit rule names) |
| src/gds.rs, src/lef.rs, src/cdl.rs | views: own GDS II writer, LEF through lef21, the hand-written CDL |
| src/damage.rs | planted-fault recipes used by the tests (tests/cases/) |
| cdl/ | hand-written schematics, one per cell (never extracted from layout) |
| flow/signoff/ | kit DRC/LVS drivers (Python, run under $PYTHON_EXE) |
| flow/klayout/ | KLayout scripts: GDS read-back dump, template drawing, kit XOR check |
| flow/extract/ | Magic extraction and its check against the CDL |
| flow/char/ | characterisation benches, measurements, datasheets, the kit comparison, the DC test of the cells without logic |
| flow/verilog/ | the Verilog view generator and testbench |
| flow/pcg/ | the power-clock generator's benches, sweep, Eq. (2) and ring checks |
| flow/chain/ | the chain: OpenROAD routing, merge, system simulation, report |
| flow/openroad/ | OpenROAD's own floorplan and placement of the double-height cells beside kit rows, with the rail check |
| lib/ | committed views: lib/char (tables), lib/verilog |
| tests/ | Rust integration tests, flow_tests.py, tests/cases/ (damage recipes) |
| docs/ | template.md, cells.md, characterisation.md, datasheets/ |
| reports/ | sign-off table |

## Notes on dependencies

- matplotlib (PyPI, flow/requirements.txt) for the datasheet plots, installed into build/venv by
  `make venv` (part of `make datasheets`); nothing else is installed.
- lef21 0.2.0 (crates.io) writes `SITE name ;`, `MACRO name ;` and `CLASS CORE;`, which OpenROAD's
  LEF parser rejects; src/lef.rs mends those statement ends after lef21 renders the text, and a
  test reads the result in OpenROAD (and shows the unmended text is rejected).
