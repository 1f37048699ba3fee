# etchphase

    make
    make test

`make` sets up (`make setup`, below), builds the tool (Rust, `cargo build --release --locked`) and
writes every cell and view under `build/`; `make test` sets up, builds and runs the unit tests and
the end-to-end tests against the kit's own DRC and LVS (this is what `.ci/run` runs).

**Set-up.** `make` and `make test` run `make setup` first (flow/ci/setup.sh). It installs with
apt-get only the Debian packages of flow/ci/debian.txt that are missing (`apt-get update` only
then), makes build/venv (pip, flow/requirements.txt) and fetches the crates (`cargo fetch --locked`,
crates.io, pinned in Cargo.lock). It then checks what the machine image must ship: klayout, magic,
netgen, ngspice, openroad, sta, yosys and iverilog on PATH; the IHP SG13G2 kit at
`$PDK_ROOT/ihp-sg13g2` (default `/opt/pdk`); OpenROAD-flow-scripts at `$FLOW_HOME` (default
/opt/orfs/flow); `$PYTHON_EXE` (default `/opt/eda/bin/python3`) with the klayout module the kit's
scripts need. It stops with one line naming what is missing (exit 2); a second run installs nothing
(about 1 s). With an empty HOME, point rustup at its toolchains:
`HOME=$(mktemp -d) RUSTUP_HOME=/root/.rustup make test`. `flow/ci/setup.sh --dry-run` prints what it
would install.

**The kit.** The kit is read from `$PDK_ROOT/ihp-sg13g2`, and the tool uses ihp-sg13g2 whatever
`$PDK` says: etchphase, the flow scripts and the Makefile run the kit's tools (ngspice, Magic,
KLayout) with `PDK=ihp-sg13g2` (flow/pdk.py), so a machine that sets PDK to another kit needs no
change. Without the kit where PDK_ROOT says, every command and Make target that reads it stops
before any work with one line naming PDK_ROOT and what is missing, and exit 2. `etchphase cell
--list`, `make unmet`, `make clean` and `make release` do not read the kit.

**CI.** `.ci/run` = `make test`, then the unmet-figures list. `tests/flow_tests.py` ends with every
test's time, longest first, and the wall and CPU time of the run, before its closing line
`N passed, N failed, S s`; `.ci/run` prints the time of each step (set-up, build, cargo test, flow
tests) and its total wall, and writes them to build/ci/times.txt (measured: reports/ci.md). Over 60
minutes the unmet list it prints holds a "CI wall time" row; the time never changes the verdict.
No test judges by a time: speed claims are instruction counts under callgrind (tests/budget.py
assumes 2x10^9 instructions per second: `etchphase cell <cell>` within 2x10^8, `cell --all` within
4x10^9, chain construction linear in its stage count), every ngspice run has one thread and every
pseudo-random pattern a fixed seed (tests/benchscan.py scans the benches).

etchphase generates a cell library of adiabatic logic (PFAL, ECRL, 2N-2N2P, two-phase PFAL) for
the IHP SG13G2 130 nm open kit, in a double-height template beside the kit's sg13g2_stdcell rows,
with every view a library user needs. It draws every layout itself; the kit's checkers are the judge.

## Use

    etchphase cell pfal_buf_x1 --out build/     # pfal_buf_x1.gds, .cdl, .lef
    etchphase cell --all --out build/cells      # every cell, a progress line each, cells.json
    etchphase cell --list                       # the cells
    etchphase array --all --abut 4x3            # build/adb_array.gds: the abutment array (the one make signoff checks)
    etchphase signoff-set --out build/signoff   # every cell in its context row + the array
    etchphase row --cells adb_tap,pfal_buf_x1,adb_tap --name tap_pfal_buf_x1 --out build/x
    etchphase char --corner typ,slow            # build/char, build/extract, lib/char/typ.csv, slow.csv where it runs (docs/characterisation.md)
    etchphase char --cells pfal_buf_x1 --freqs 10 --table build/t   # a partial run: tables only where told (its rows replaced, the rest kept)
    etchphase chain --stages 32 --phases 4      # build/chain: the chain's placement and construction wiring
    python3 flow/chain/run.py --stages 32 --construction build/chain   # route it, merge, kit DRC and LVS
    etchphase chip --pads --seal                # build/chip/chip_top.gds: the test chip with the kit's filler (docs/chip.md)
    etchphase chain --stages 4096 --per-row 32  # up to 65536 stages; default aspect about square (16 per row up to ~128 stages)
    etchphase chain --adder 4 --family ecrl     # the 4-bit pipelined ripple-carry adder, placed and pre-wired like the chain (reports/adder.md)
    etchphase pcg eq2                           # Eq. (2) of the generator paper with pcg_drv's operating point
    etchphase rules                             # the kit rule values the generator uses

CI runs the brief's five calls (the first `cell`, `array`, `chain --stages 32 --phases 4`, `chip` and
`char --corner typ,slow` lines above) exactly as written, each in a fresh folder (tests/checks/calls.py,
test_signoff_all, tests/checks/chip.py, test_char_reproduces_table).

The library (`etchphase cell --list`, docs/brief.md): PFAL buf (x1, x2, x4), inv (x1, x2), and2, or2,
xor2, mux2, maj3, xor3; ECRL buf (x1, x2, x4), inv, and2, or2, xor2, maj3, xor3; the 2N-2N2P buffer;
the two-phase pfal2 buf, inv, and2, or2, xor2 (drawn and signed off, not yet functional:
reports/two-phase.md); adb_tap,
adb_fill_1/2/4, adb_decap_4/8 (double height, docs/cells.md); the single-height CMOS cells in the
kit's CoreSite rows: the power-clock generator's pcg_drv, pcg_drv_hv (thick oxide), pcg_clamp_gs,
pcg_clamp_ref, pcg_start (start-up from a supply ramp), pcg_x2_hv (two-phase LC core), pcg_q4_hv
(four-phase LC core: one CoreSite row, 144.00 x 3.78 um, with one pcg_start and two external
inductors; docs/cells.md), pcg_q4_trim (the trim of one of pcg_q4_hv's tanks: a 6-bit switched
cap_cmim bank, one CoreSite row, 217.92 x 3.78 um; docs/cells.md) and the interface cells if_sync, if_sense, cmos_icg, cmos_clkmux2
(docs/cmos.md). Sign-off of every cell: reports/signoff.md.

Errors are one line on stderr with exit code 2 (bad input) or 1 (a cell fails the tool's own rule
check; its views are still written so the kit's checker can look at it). Files are written to a
temporary name and renamed, so nothing is left half-written; a failed call removes the output
folder it made, and leaves an existing one as it was.

`etchphase char` runs wherever it is started: paths (`--out build/char`, `--extract-dir
build/extract`, `--table`) are relative to that folder, and the flow scripts are found beside the
executable (`target/release/etchphase` in the source tree) or in `$ETCHPHASE_ROOT`. It generates
and extracts (Magic, checked against the CDL) the cells it needs when their extraction is missing or
stale (`--no-extract` uses it as it is). A full run (every cell, 1/3/10 MHz, not `--functional`)
writes lib/char/<corner>.csv unless `--table DIR` or `--no-table` says otherwise. The output folder
is locked for the run (a second run into it stops with exit 2); each corner runs in a staging
folder and replaces the previous run's corner only when it finished, so a failing corner (kept as
`<corner>.failed` with its log) costs none of the others. SIGTERM, SIGINT or SIGHUP stop char.py
and its ngspice sessions, keep what finished, and exit 128 + signal. GDS dates come from
`SOURCE_DATE_EPOCH` when set (else 2000-01-01): the same input gives the same bytes.

## In OpenROAD-flow-scripts

`make views` writes build/views/etchphase_sg13g2/ (one LEF with SITE AdbSite, GDS, CDL, Liberty per
corner, Verilog, `etchphase.mk` and its Tcl hooks; the text views are committed under lib/). A
design's whole `config.mk` for ORFS's ihp-sg13g2 platform (`make DESIGN_CONFIG=... ` in `$FLOW_HOME`):

    include /path/to/etchphase/lib/etchphase.mk
    export DESIGN_NAME   = adb_chain32
    export VERILOG_FILES = $(dir $(DESIGN_CONFIG))adb_chain32.v
    export DIE_AREA      = 0 0 120.96 120.96
    export CORE_AREA     = 20.16 22.68 100.8 98.28

The adiabatic cells go into a band of AdbSite rows with flow-placed adb_tap and adb_fill cells, the
phases onto their Metal3 tracks (special nets), the PDN onto the right rails with no via in the
band. The design's `constraint.sdc` sits beside its config.mk; an adiabatic design has one clock per
phase, with the port transition and latency lines ORFS's propagated clocks need (docs/orfs.md, STA).
`make orfs-examples` runs examples/orfs/ (cmos_gate, adb_chain32) through ORFS, the kit's DRC and
LVS, the cell counts, STA through every adiabatic cell and the planted faults (docs/orfs.md,
reports/orfs.md).

## The user's brief and the unmet-figures list

docs/brief.md lists every call, cell, template rule, view, proof, CI check and planted fault of the
user's brief, one row each, with the tests that show it and the key of the unmet row that says what
is missing (flow/release/brief.py checks the table in CI: a row with neither fails).
reports/unmet.md (generated by `make unmet` from the table reports/unmet.csv) is the one list of
every figure the project set itself or was asked for and has not met, and of every item of the
brief not yet built: its key, the figure, its target, the measured value and the report it comes
from, with the issue that asks for it. `.ci/run` prints it at the end of every run (it never changes
the verdict); `make release VERSION=x.y.z` refuses while it holds a row. A row leaves the table only
with the test or report that shows the item met.

## Make targets

| target | what | time on 8 cores |
|---|---|---|
| `make` | tool + every cell and view under build/, and their extraction (incremental: a cell is extracted again only when its GDS, CDL or the extraction script changed) | first build 3-5 min (cargo: 173 s wall, 154 s of CPU on the shared, loaded machine) + ~13 s extraction; then ~0.3 s |
| `make test` | set-up, cargo tests + tests/flow_tests.py (64 tests, 8 at a time): every item of docs/brief.md that a test shows (kit DRC/LVS of every cell and the array, the brief's calls verbatim, planted faults, extraction and function of the adiabatic and CMOS cells, characterisation regenerated, Liberty, LEF, ORFS examples, generator, chain, chip, CLI, counts, kit checks) | clean clone with an empty HOME: 16 min wall, 120 CPU-min on 8 cores (reports/ci.md) |
| `make setup` | flow/ci/setup.sh: missing Debian packages (apt-get), build/venv (pip), crates (cargo fetch), the shipped tools and the kit checked | ~15 s the first time, ~1 s after |
| `make cmos-function` | the CMOS interface cells' Magic extraction against lib/verilog/etchphase_cmos.v in ngspice and Icarus, window by window, at typ, slow and fast (500 random slots or cycles per cell), with its planted faults (build/cmos_function) | ~9 CPU-min |
| `make drc`, `make lvs`, `make signoff` | kit run_drc.py / run_lvs.py on every sign-off target in parallel; table in reports/signoff.md | ~1.5 min |
| `make kit-xor` | every cell against every kit cell, aligned on boundaries and pins in 8 orientations; near-copies fail (reports/kit-xor.md) | ~20-40 s |
| `make extract` | Magic extraction (C and R+C) of every changed cell, checked against its CDL (build/extract; build/extract/.ok/ marks the clean ones) | ~13 s for all 23 cells, ~1 s for one, < 0.5 s when none changed |
| `make char` | `etchphase char --corner typ,slow --table lib/char`: ngspice, the corners' decks shared out to sessions on the cores -> lib/char/*.csv; the DC test of tap, fill and decap cells at every corner -> lib/char/physical.csv | ~4.5 min |
| `make corners-all` | the same at fast, sf, fs | ~4.5 min |
| `make datasheets` | docs/datasheets/ (plots with matplotlib from build/venv, made from flow/requirements.txt) | ~10 s |
| `make vs-kit` | reports/vs-kit.md: PFAL cells against the kit's nearest CMOS cells | ~70 s |
| `make verilog` | lib/verilog/etchphase_adiabatic.v from lib/char, and its testbench with planted faults | ~5 s |
| `make pcg-report` | the power-clock generator's sweep and report (reports/generator.md) | ~6 min |
| `make q4-trim` | pcg_q4_hv with a pcg_q4_trim on each tank and catalogue inductors (LB/LA 0.90..1.10, 0/2/5 pF across each part, typ/slow/fast): the search a tester follows for the trim code, the verdict runs and planted faults (reports/generator-q4-trim.csv), then `make q4-sections` (the start checks and the LC / four-phase sections of reports/generator.md) | ~2.5 h (6 processes, loaded machine) |
| `make place-mix` | OpenROAD places every double-height cell beside kit cells (`-additional_sites AdbSite`), pdngen followpins, rail check (docs/template.md) | ~2 s |
| `make cmos-array` | the single-height CMOS cells: every ordered pair, and each beside the kit's inv_1, fill_1, decap_4, dfrbp_1 on both sides, in R0 and MX rows sharing rails (kit cells referenced from the kit's GDS, checked unaltered); kit DRC (flow/klayout/cmos_array.py) | ~50 s |
| `make chain8`, `make chain32` | the chain: construct, OpenROAD route, merge, the block's LEF (OpenROAD's abstract, checked against the merged GDS's pins), kit DRC and LVS | ~1 min each |
| `make adder-block` | the 4-bit adder (ECRL and PFAL) through flow/chain/run.py --adder: construct, OpenROAD route, merge, LEF, kit DRC and LVS; the planted carry cut at bit 2 must fail LVS against the good CDL | ~2 min each (1 thread, loaded machine) |
| `make adder-system` | flow/adder/system.py: the ECRL adder on ideal four-phase clocks from extracted cells and from the routed block's own extraction (conv, half, the carry cut), the interface split, the PFAL adder, the kit CMOS adder (conv, half) | 7-21 min a run, 13 runs (loaded machine) |
| `make adder-report` | reports/adder.md from those runs | < 1 s |
| `make chain-system` | extraction and whole-system ngspice runs (8, 32 stages, planted fault, kit CMOS register, which must pass the pattern too) | ~26 min |
| `make chain-report` | reports/chain.md | ~10 s |
| `make docs` | docs/template.png, the dimensioned template drawing | ~2 s |
| `make views` | build/views/etchphase_sg13g2/ for ORFS; lib/lef/etchphase_sg13g2.lef, lib/cdl/etchphase_sg13g2.cdl | ~3 s |
| `make lib-pcg` | Liberty and Verilog of pcg_drv, pcg_clamp_gs, pcg_clamp_ref, pcg_q4_hv, pcg_q4_trim (flow/liberty/pcg_lib.py: draw, extract, ngspice) | ~100 s (3 corners, 2 processes) |
| `make orfs-examples` | examples/orfs/ through ORFS ($FLOW_HOME), kit DRC and LVS, cell counts, STA, planted faults -> reports/orfs.md | ~9 min (8 cores, loaded) |

## Layout of the repository

| path | what |
|---|---|
| src/geom.rs | integer geometry (1 nm): rectangles, Manhattan paths, polygons, 8 orientations, regions |
| src/tech.rs | SG13G2 layer names and GDS numbers; rule values read from the kit's JSON by rule name |
| src/layout.rs | cells, shapes, pins, instances; contact arrays and via stacks sized from the rules |
| src/template.rs | the double-height template (docs/template.md) |
| src/cells/ | adiabatic.rs (the PFAL / ECRL / 2N-2N2P family generator), physical.rs (tap, fill, decap), cmos.rs (single-height CMOS cells); mod.rs is the cell list with each cell's spec |
| src/block.rs, src/def.rs | a block placed and pre-wired by construction from a description (`Design`), and DEF output |
| src/chain.rs, src/adder.rs | the descriptions built by src/block.rs: the chain (with its generator and pcg_ref) and the pipelined ripple-carry adder |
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
| flow/chain/ | the chain and the adder block (run.py --adder): OpenROAD routing, merge, sign-off; the chain's system simulation and report |
| flow/adder/ | the adder as a system in ngspice (extracted cells or the routed block), and the kit CMOS adder |
| flow/openroad/ | OpenROAD's own floorplan and placement of the double-height cells beside kit rows, with the rail check |
| lib/ | committed views: lib/char (tables), lib/liberty, lib/lef, lib/cdl, lib/verilog; lib/etchphase.mk and lib/orfs/ (ORFS) |
| flow/views/, flow/orfs/ | `make views`; the ORFS example runs and their sign-off (docs/orfs.md) |
| examples/orfs/ | two designs a user can copy: cmos_gate (CMOS row cells) and adb_chain32 (32-stage PFAL chain) |
| tests/ | Rust integration tests, flow_tests.py, tests/cases/ (damage recipes) |
| docs/ | template.md, cells.md, characterisation.md, datasheets/ |
| reports/ | sign-off table |

## Notes on dependencies

- matplotlib (PyPI, flow/requirements.txt) for the datasheet plots, installed into build/venv by
  `make setup` (part of `make`, `make test` and `make datasheets`; the datasheet check regenerates
  the pages).
- Debian packages (flow/ci/debian.txt): make, git, gcc, libc6-dev, ca-certificates, python3,
  python3-venv, valgrind (callgrind counts the instructions of the speed tests); installed by
  `make setup` only where missing. Every one is served by Debian here: none had to be replaced.
- lef21 0.2.0 (crates.io) writes `SITE name ;`, `MACRO name ;` and `CLASS CORE;`, which OpenROAD's
  LEF parser rejects; src/lef.rs mends those statement ends after lef21 renders the text, and a
  test reads the result in OpenROAD (and shows the unmended text is rejected).
