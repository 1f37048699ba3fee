# etchphase: build the tool, generate every cell and view, sign off with the kit's checkers.
#   make            set-up, then the tool and every cell and view under build/
#   make test       set-up, then unit tests + end-to-end tests against the kit's DRC/LVS (what CI runs)
#   make setup      what a fresh machine needs (flow/ci/setup.sh): missing Debian packages of
#                   flow/ci/debian.txt, build/venv, the crates; checks the tools the image ships
#   make drc / lvs  kit sign-off of every cell, table in reports/signoff.md
#   make kit-xor    compare every cell with every kit cell (reports/kit-xor.md)
#   make extract    Magic extraction of every cell (build/extract), checked against the CDL
#   make char       characterisation at typ and slow -> lib/char/*.csv (etchphase char)
#   make corners-all  the remaining corners: fast, sf, fs
#   make datasheets docs/datasheets/ from lib/char and the last char run
#   make vs-kit     PFAL cells against the kit's nearest CMOS cells (reports/vs-kit.md)
#   make verilog    lib/verilog/etchphase_adiabatic.v from lib/char, and its testbench
#   make pcg-report the power-clock generator: sweep, Eq. (2), metrics (reports/generator.md)
#   make pcg-q4     the four-phase pcg_q4_hv: sweep, start check, its section of reports/generator.md
#   make q4-trim    pcg_q4_hv with pcg_q4_trim on each tank: the tester's search over LB/LA x CPAR x corners
#                   (reports/generator-q4-trim.csv, ~2 h with 6 ngspice at a time), then the report's sections
#   make chain8 / chain32  the chain: construct, OpenROAD route, merge, kit DRC and LVS
#   make chain-system      the whole-system runs: 8, 32, 128 stages extracted, 512 replicated, the kit register
#   make chain-report      reports/chain.md from those runs
#   make adder-block       the 4-bit adder (ECRL, PFAL) routed, kit DRC and LVS; its carry cut fails LVS
#   make adder-system      the 4-bit ECRL adder on ideal clocks (cells and the block extracted), its carry-cut fault,
#                          the kit CMOS adder, the PFAL adder; make adder-report writes reports/adder.md
#   make lib        Liberty/LEF/Verilog of the CMOS interface cells (characterised at 3 corners)
#   make lib-check  committed views == regeneration; OpenSTA; arc re-simulation; LEF vs GDS; Verilog
#   make cmos-function  the CMOS interface cells extracted vs lib/verilog/etchphase_cmos.v, window by window, at
#                   typ, slow, fast with 500 random slots or cycles per cell, and its planted faults (build/cmos_function)
#   make kit-fidelity  the CMOS characteriser on kit inv_1, dfrbp_1, lgcp_1 vs the kit's Liberty (reports/kit-fidelity.md)
#   make lib-adiabatic  Liberty of the adiabatic and physical cells from lib/char (lib-adiabatic-bench, -check)
#   make block      the interface cells placed and routed among kit cells: kit DRC and LVS
#   make place-mix  OpenROAD places every double-height cell beside kit cells (-additional_sites), rail check
#   make cmos-array the CMOS row cells abutting each other and kit cells, R0 and MX rows: kit DRC
#   make docs       the template drawing (docs/template.png)
#   make views      build/views/etchphase_sg13g2/: the library for OpenROAD-flow-scripts (LEF, GDS, CDL, Liberty,
#                   Verilog, lib/etchphase.mk and its Tcl hooks); updates lib/lef, lib/cdl (docs/orfs.md)
#   make lib-pcg    Liberty and Verilog of pcg_drv, pcg_clamp_gs, pcg_clamp_ref, pcg_q4_hv, pcg_q4_trim
#                   (flow/liberty/pcg_lib.py)
#   make orfs-examples  examples/orfs/ through ORFS ($$FLOW_HOME), kit DRC/LVS, cell counts (build/orfs/)
#   make unmet      the unmet-figures list: reports/unmet.md from reports/unmet.csv, printed
#   make release VERSION=x.y.z  tag a version; refused while the unmet-figures list holds a row

PDK_ROOT   ?= /opt/pdk
PYTHON_EXE ?= /opt/eda/bin/python3
export PDK_ROOT PYTHON_EXE
export PDK := ihp-sg13g2
NPROC      := $(shell nproc)

ETCH    := target/release/etchphase
SOURCES := Cargo.toml Cargo.lock $(shell find src -name '*.rs') $(wildcard cdl/*.cdl)
# build/venv: made by flow/ci/setup.sh (make setup, make venv)
VENV    := build/venv

# The kit: every goal that reads it stops here, before any work, with one line (flow/pdk.py names
# PDK_ROOT and what is missing) when PDK_ROOT holds no ihp-sg13g2 kit. The goals that never read it:
KIT_FREE_GOALS := unmet clean release venv verilog chain-report adder-report $(ETCH)
ifneq ($(filter-out $(KIT_FREE_GOALS),$(or $(MAKECMDGOALS),all)),)
KIT_PROBLEM := $(shell PDK_ROOT='$(PDK_ROOT)' python3 flow/pdk.py)
ifneq ($(KIT_PROBLEM),)
$(error $(KIT_PROBLEM))
endif
endif

.PHONY: all setup cells test drc lvs signoff kit-xor extract char corners-all datasheets vs-kit verilog pcg-report pcg-q4 q4-sections q4-trim chain8 chain32 adder-block chain-system chain-system-512 chain-report lib lib-check cmos-function kit-fidelity block place-mix cmos-array venv docs unmet release clean
all: setup cells extract

# flow/ci/setup.sh: apt-get only for what is missing, pip into build/venv, cargo fetch; then every tool
# the image ships is checked (one line naming what is missing, exit 2). A second run installs nothing.
# flow/ci/phase.sh adds each step's wall time to $$CI_TIMES when .ci/run sets it (build/ci/times.txt).
setup:
	flow/ci/phase.sh setup flow/ci/setup.sh

$(ETCH): $(SOURCES)
	flow/ci/phase.sh build cargo build --release --locked

# Every cell's views, and the sign-off set: each cell in its context row (tapless cells between
# adb_tap cells), the abutment array, targets.json.
cells: $(ETCH)
	$(ETCH) cell --all --out build/cells
	$(ETCH) signoff-set --out build/signoff

test: setup $(ETCH)
	flow/ci/phase.sh cargo-test cargo test --release --locked
	flow/ci/phase.sh flow-tests $(PYTHON_EXE) tests/flow_tests.py --bin $(ETCH) --jobs $(NPROC)

drc: cells
	$(PYTHON_EXE) flow/signoff/signoff.py --what drc --dir build/signoff --jobs $(NPROC)

lvs: cells
	$(PYTHON_EXE) flow/signoff/signoff.py --what lvs --dir build/signoff --jobs $(NPROC)

signoff: cells
	$(PYTHON_EXE) flow/signoff/signoff.py --what both --dir build/signoff --jobs $(NPROC)

# Incremental: only the cells whose GDS (rewritten by etchphase only when its bytes change), CDL
# or extraction script changed since their last clean extraction; a stamp per cell in
# $(EXTRACT_OUT)/.ok/ marks a clean one (a failed run stamps none, so it is redone).
EXTRACT_SCRIPT := flow/extract/extract.py
EXTRACT_CELLS  ?= build/cells
EXTRACT_OUT    ?= build/extract
extract: cells
	@stale=""; for g in $(EXTRACT_CELLS)/*.gds; do c=$$(basename $$g .gds); ok=$(EXTRACT_OUT)/.ok/$$c; \
	  if [ ! -f $$ok ] || [ ! -f $(EXTRACT_OUT)/$$c.spice ] || [ $$g -nt $$ok ] || [ cdl/$$c.cdl -nt $$ok ] || [ $(EXTRACT_SCRIPT) -nt $$ok ]; then \
	    stale="$$stale $$c"; fi; done; \
	if [ -z "$$stale" ]; then echo "extract: every cell current in $(EXTRACT_OUT)"; \
	else set -e; echo "extract:$$stale"; \
	  python3 $(EXTRACT_SCRIPT) --gds-dir $(EXTRACT_CELLS) --cells $$(echo $$stale | tr ' ' ,) --out $(EXTRACT_OUT) --rc --check; \
	  mkdir -p $(EXTRACT_OUT)/.ok; for c in $$stale; do touch $(EXTRACT_OUT)/.ok/$$c; done; fi

char: extract
	$(ETCH) char --corner typ,slow --table lib/char
	python3 flow/char/dc_physical.py --corner typ,slow,fast,sf,fs --table lib/char/physical.csv

# CI regenerates one cell of each family at these corners (tests/checks/char_subset_regen.py)
corners-all: extract
	$(ETCH) char --corner fast,sf,fs --table lib/char

venv:
	flow/ci/setup.sh venv

datasheets: venv cells
	@test -f build/char/typ/pfal_buf_x1_10MHz.txt || $(MAKE) char
	$(VENV)/bin/python flow/char/datasheet.py

vs-kit: cells
	python3 flow/char/vs_kit.py

verilog:
	flow/verilog/run.sh

pcg-report: extract
	python3 flow/pcg/report.py

# the four-phase generator pcg_q4_hv (issue 13 item 2): its sweep (~45 min, 3 ngspice at a time; S11 runs
# the drawn cell as Magic extracts it), the start check with its planted faults (each must fail: exit 1), CDL
# and extracted, then only the LC and four-phase sections of reports/generator.md are rewritten
PCGQ4 = build/pcg-q4
Q4FAULT = tests/cases/generator/q4_lead_on_lagging_line.toml
pcg-q4: extract
	mkdir -p $(PCGQ4)
	python3 flow/pcg/sweep_q4.py
	$(MAKE) q4-sections

# the start checks (check_start.py JSON in build/pcg-q4), then the LC and four-phase sections of
# reports/generator.md from the committed CSVs (generator-lc-sweep, -q4-sweep, -q4-trim) and those JSON
q4-sections: extract
	mkdir -p $(PCGQ4)
	python3 flow/pcg/check_start.py --json $(PCGQ4)/cdl.json > $(PCGQ4)/cdl.json.log
	python3 flow/pcg/check_start.py --fault noaid --json $(PCGQ4)/noaid.json > $(PCGQ4)/noaid.json.log; test $$? -eq 1
	python3 flow/pcg/check_start.py --fault-file $(Q4FAULT) --json $(PCGQ4)/q4fault.json > $(PCGQ4)/q4fault.json.log; test $$? -eq 1
	python3 flow/pcg/check_start.py --netlist extracted --cells pcg_q4_hv --json $(PCGQ4)/q4ext.json > $(PCGQ4)/q4ext.json.log
	python3 flow/pcg/check_start.py --netlist extracted --fault-file $(Q4FAULT) \
		--json $(PCGQ4)/q4extfault.json > $(PCGQ4)/q4extfault.json.log; test $$? -eq 1
	python3 flow/pcg/report.py --sections cdl=$(PCGQ4)/cdl.json noaid=$(PCGQ4)/noaid.json q4fault=$(PCGQ4)/q4fault.json \
		q4ext=$(PCGQ4)/q4ext.json q4extfault=$(PCGQ4)/q4extfault.json

# pcg_q4_hv with catalogue inductors (issue 22): the tester's search with pcg_q4_trim on every condition
# (reports/generator-q4-trim.csv), then the report's sections as make q4-sections writes them
q4-trim:
	python3 flow/pcg/trim_q4.py --jobs $(NPROC)
	$(MAKE) q4-sections

# Liberty/LEF/Verilog of the CMOS interface cells: draw, extract, characterise at 3 corners (~5 min)
lib: $(ETCH)
	python3 flow/liberty/make_lib.py --jobs $(NPROC)

lib-check: $(ETCH)
	python3 flow/liberty/check_regen.py --jobs $(NPROC) --selftest
	python3 flow/liberty/check_sta.py --selftest
	python3 flow/liberty/check_arcs.py --selftest
	rm -rf build/lib-check/lefgds
	$(PYTHON_EXE) flow/liberty/check_lefgds.py --all-cells --work build/lib-check/lefgds --cases tests/cases/lef
	flow/liberty/check_verilog.sh

CMOSFN := tests/cases/cmos_function
cmos-function: $(ETCH)
	python3 flow/liberty/check_function.py --corners typ,slow,fast --random 500 --jobs $(NPROC) \
		--out build/cmos_function --model-faults $(CMOSFN)/model_faults.toml \
		$(addprefix --damage ,$(wildcard $(CMOSFN)/layout/*.toml)) --stimulus-fault if_sync_d_on_falling_ramp

kit-fidelity:
	python3 flow/liberty/kit_fidelity.py --jobs $(NPROC) --report reports/kit-fidelity.md --json reports/kit-fidelity.json

block: $(ETCH)
	python3 flow/block/run.py --threads $(NPROC) --lvs-control

# Liberty of the adiabatic and physical cells (docs/liberty-adiabatic.md): lib-adiabatic writes
# lib/liberty/etchphase_adiabatic_*.lib from lib/char (< 2 s); lib-adiabatic-bench measures the
# pin figures lib/char/adiabatic_pins.csv (ngspice, 441 runs, ~140 s of CPU); lib-adiabatic-check:
# regeneration, OpenSTA, yosys.
.PHONY: lib-adiabatic lib-adiabatic-bench lib-adiabatic-check
lib-adiabatic: $(ETCH)
	python3 flow/liberty/adiabatic_lib.py

lib-adiabatic-bench: extract
	python3 flow/liberty/adiabatic_bench.py --jobs $(NPROC)

lib-adiabatic-check: $(ETCH)
	python3 flow/liberty/adiabatic_check.py

place-mix: $(ETCH)
	python3 flow/openroad/place_mix.py

# Every ordered pair of CMOS row cells and each beside kit inv_1/fill_1/decap_4/dfrbp_1, R0 and MX
cmos-array: $(ETCH)
	$(PYTHON_EXE) flow/klayout/cmos_array.py --bin $(ETCH) --out build/cmos_array

chain8: $(ETCH)
	python3 flow/chain/run.py --stages 8

chain32: $(ETCH)
	python3 flow/chain/run.py --stages 32

# Every run of reports/chain.md (flow/chain/all.py): chains of 8, 32, 128 stages built, signed off and
# extracted, the planted fault, the kit register of 32 and 128 flip-flops; the whole systems from the
# supply ramp (typ; 32 also slow, fast and with the options halved), the replicated per-stage load
# (32 + 96 against 128; 128 + 384 for 512). Hours of CPU: run it on a quiet machine.
chain-system: $(ETCH)
	python3 flow/chain/all.py --jobs $(NPROC)

# The same with the 512-stage chain extracted in full (and its kit register).
chain-system-512: $(ETCH)
	python3 flow/chain/all.py --jobs $(NPROC) --lengths 8,32,128,512 --cmos-lengths 32,128,512 --keep

chain-report:
	python3 flow/chain/report.py

# The 4-bit adder as blocks (flow/chain/run.py --adder): ECRL and PFAL placed by etchphase, routed
# by OpenROAD, kit DRC and LVS; the planted carry cut at bit 2 must fail LVS against the good ECRL
# CDL (run.py exits 1 on it, and its summary says mismatch).
.PHONY: adder-block
adder-block: $(ETCH)
	python3 flow/chain/run.py --adder 4 --family ecrl --threads 3 --out build/adder4_ecrl
	python3 flow/chain/run.py --adder 4 --family pfal --threads 3 --out build/adder4_pfal
	python3 flow/chain/run.py --adder 4 --family ecrl --fault-carry-cut 2 --cdl build/adder4_ecrl/adder4_ecrl.cdl \
	  --threads 3 --out build/adder4_ecrl_cut2; test $$? -eq 1 && grep -q '"lvs": "mismatch"' build/adder4_ecrl_cut2/summary.json

# The 4-bit ECRL adder as a system on ideal four-phase clocks (flow/adder/system.py, reports/adder.md):
# extracted cells with conv and half options, the planted carry cut at bit 2 (must fail: exit 1);
# the routed block's own Magic extraction (conv, half, the cut block); the interface split; the PFAL adder
# (cells and block, conv and half); the kit CMOS adder (conv, half). About 3 h of ngspice on a loaded machine.
.PHONY: adder-system
adder-system: $(ETCH) extract adder-block
	python3 flow/extract/extract.py --gds-dir build/adder4_ecrl --cells adder4_ecrl --out build/adder4_ecrl/extract
	python3 flow/extract/extract.py --gds-dir build/adder4_ecrl_cut2 --cells adder4_ecrl --out build/adder4_ecrl_cut2/extract
	python3 flow/adder/system.py adiabatic --opts conv --out build/adder/ecrl_conv
	python3 flow/adder/system.py adiabatic --opts half --out build/adder/ecrl_half
	python3 flow/adder/system.py adiabatic --fault-carry-cut 2 --out build/adder/ecrl_cut2; test $$? -eq 1
	python3 flow/adder/system.py adiabatic --block build/adder4_ecrl --opts conv --out build/adder/block_conv
	python3 flow/adder/system.py adiabatic --block build/adder4_ecrl --opts half --out build/adder/block_half
	python3 flow/adder/system.py adiabatic --block build/adder4_ecrl_cut2 --out build/adder/block_cut2; test $$? -eq 1
	python3 flow/adder/system.py adiabatic --split-interface --out build/adder/ecrl_split
	python3 flow/extract/extract.py --gds-dir build/adder4_pfal --cells adder4_pfal --out build/adder4_pfal/extract
	python3 flow/adder/system.py adiabatic --family pfal --opts conv --out build/adder/pfal_conv
	python3 flow/adder/system.py adiabatic --family pfal --opts half --out build/adder/pfal_half
	python3 flow/adder/system.py adiabatic --family pfal --block build/adder4_pfal --opts conv --out build/adder/pfal_block_conv
	python3 flow/adder/system.py adiabatic --family pfal --block build/adder4_pfal --opts half --out build/adder/pfal_block_half
	python3 flow/adder/system.py cmos --opts conv --out build/adder/cmos_conv
	python3 flow/adder/system.py cmos --opts half --out build/adder/cmos_half

# reports/adder.md from those runs (flow/adder/report.py)
.PHONY: adder-report
adder-report:
	python3 flow/adder/report.py

kit-xor: cells
	$(PYTHON_EXE) flow/klayout/kit_xor.py --cells build/cells --report reports/kit-xor.md

docs: cells
	klayout -zz -r flow/klayout/render_template.py -rd gds=build/cells/pfal_buf_x1.gds -rd out=docs/template.png

views: $(ETCH)
	$(PYTHON_EXE) flow/views/make_views.py --lib

.PHONY: views orfs-examples lib-pcg
lib-pcg: $(ETCH)
	python3 flow/liberty/pcg_lib.py --jobs $(NPROC)

orfs-examples: views
	$(PYTHON_EXE) flow/orfs/run.py --jobs $(NPROC) --faults tests/cases/orfs --report reports/orfs.md

unmet:
	python3 flow/release/unmet.py --md reports/unmet.md

release:
	flow/release/release.sh $(VERSION)

clean:
	rm -rf build

include flow/chip/chip.mk
