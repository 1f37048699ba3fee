# etchphase_sg13g2 in OpenROAD-flow-scripts

    make views            # build/views/etchphase_sg13g2/ (and lib/lef, lib/cdl)
    make orfs-examples    # examples/orfs/ through ORFS, kit DRC/LVS, planted faults -> reports/orfs.md

A design's `config.mk` (ORFS's ihp-sg13g2 platform, `make DESIGN_CONFIG=.../config.mk` in `$FLOW_HOME`):

    include /path/to/etchphase/lib/etchphase.mk
    export DESIGN_NAME   = adb_chain32
    export VERILOG_FILES = $(dir $(DESIGN_CONFIG))adb_chain32.v
    export DIE_AREA      = 0 0 120.96 120.96
    export CORE_AREA     = 20.16 22.68 100.8 98.28

`SDC_FILE` defaults to `constraint.sdc` beside the config, `PLATFORM` to ihp-sg13g2. The two
examples (examples/orfs/) are exactly this: `cmos_gate` (every CMOS row cell with a Liberty but
pcg_q4_hv, which needs its inductors, and its trim pcg_q4_trim, among kit cells: cmos_clkmux2 -> cmos_icg gating an accumulator's clock, if_sync, if_sense, pcg_drv,
pcg_clamp_gs, pcg_clamp_ref) and `adb_chain32` (the 32-stage PFAL chain as a structural netlist
with if_sync and if_sense). ORFS writes only under `WORK_HOME` (flow/orfs/run.py sets it to
build/orfs/<design>), so its flow folder needs no copy.

## The views (`make views`, flow/views/make_views.py)

build/views/etchphase_sg13g2/ mirrors lib/, so that etchphase.mk works from either place:

| file | what | committed in lib/ |
|---|---|---|
| etchphase.mk | the ORFS variables below | yes |
| lef/etchphase_sg13g2.lef | every cell of `etchphase cell --all`, SITE AdbSite once (CoreSite is the kit's) | yes |
| cdl/etchphase_sg13g2.cdl | every cell's hand-written schematic | yes |
| gds/etchphase_sg13g2.gds | every cell | no (build/ only) |
| liberty/etchphase_{cmos,adiabatic,pcg}_{typ_1p20V_25C,slow_1p08V_125C,fast_1p32V_m40C}.lib | the CMOS interface cells; the adiabatic and physical cells (docs/liberty-adiabatic.md); pcg_drv, pcg_clamp_gs, pcg_clamp_ref, pcg_q4_hv, pcg_q4_trim (flow/liberty/pcg_lib.py) | yes |
| verilog/etchphase_{cmos,adiabatic,pcg}.v | models; yosys and iverilog read them | yes |
| orfs/*.tcl | the flow hooks | yes |

pcg_drv, pcg_clamp_gs, pcg_clamp_ref, pcg_q4_hv and pcg_q4_trim have a Liberty of their own (`python3
flow/liberty/pcg_lib.py`: flow/liberty's benches on their Magic extraction; pcg_drv an inverter
with 7x7 NLDM tables, the clamps, pcg_q4_hv and pcg_q4_trim pin loads and leakage only, no arcs:
they are analog; dont_use, dont_touch; pcg_q4_hv's line loads are small-signal, the other lines held
at VDD/2; pcg_q4_trim's P and N loads are those of code 0 (every switch off: a Liberty pin has one
capacitance; the code-63 figures are in the Liberty's header and the tables), T0..T5 its switches'
gates: see pcg_lib.py). pcg_drv_hv, pcg_x2_hv (thick oxide) and pcg_start, and any cell added after the
Liberty was last written, are in the LEF, GDS and CDL without a Liberty (make views lists them);
a design cannot instantiate them through synthesis until they have one. pcg_drv_hv is an inverter
like pcg_drv and pcg_lib.py's benches would take it (with the kit's cornerMOShv.lib in the deck),
but their driver, the kit's sg13g2_inv_16, cannot give its input (65.6 um of 0.45 um thick-oxide
gate) the fastest slew of the kit's index (18.6 ps; "the pin did not switch" in the calibration):
it needs an ideal-source bench or an index of its own. pcg_start and
pcg_x2_hv are analog (start-up timer, LC core) with internal nets; they would get pin loads and
leakage only, like the clamps.

## What etchphase.mk sets, and why

| variable | value | why |
|---|---|---|
| ADDITIONAL_LEFS, ADDITIONAL_GDS | the views | every LEF macro needs a GDS for the merge |
| ADDITIONAL_TYP_LIBS / SLOW / FAST | both Liberty files per corner | the platform reads these, not ADDITIONAL_LIBS |
| CDL_FILE | the kit's CDL + ours | write_cdl needs every master's pin order |
| ADDITIONAL_SITES | AdbSite | the double-height rows (docs/template.md) |
| ENABLE_DPO | 0 | improve_placement stops with "bad optional access" on the double-height cells |
| FILL_CELLS | sg13g2_fill_2/1, adb_fill_4/2/1 | the kit's fillers in CoreSite rows, ours in the band; no decaps (kit-notes: decap_4 beside and2_1 gave M1.b) |
| OMP_WAIT_POLICY | PASSIVE | spinning OpenMP threads made global placement 42-93 s instead of 0.5-1.2 s on a loaded 8-core machine |
| PRE_FLOORPLAN_TCL | lib/orfs/floorplan.tcl | adiabatic instances and their nets dont_touch (no buffering of a dual-rail pair, no resizing); instances without an output (the clamps) dont_touch, else eliminate_dead_logic removes them; phase nets special |
| TAPCELL_TCL | lib/orfs/tapcell.tcl | the platform's cut_rows, then the band and its adb_tap cells |
| PRE_PDN_TCL, POST_PDN_TCL | lib/orfs/pdn_pre.tcl, pdn_post.tcl | followpins on the right rails; no PDN via inside the band |
| PRE_GLOBAL_ROUTE_TCL | lib/orfs/phases.tcl | the phases on their Metal3 tracks |
| ETCHPHASE_PHASES | pc0 pc1 pc2 pc3 | the phase nets in phase order (phase k on track k) |
| ETCHPHASE_ADB_ROWS, ETCHPHASE_ADB_UTIL | auto, 0.5 | the band's height in AdbSite rows: auto = adiabatic cell area / (utilisation x row area) |
| ETCHPHASE_TAP_PITCH | 30.0 um | adb_tap spacing in a band row (LU.a/LU.b: 20 um to a tie) |

### The band

The double-height cells sit in a band of AdbSite rows at the bottom of the core, the CMOS cells
(kit and etchphase) in the CoreSite rows above. The tapcell step keeps the lowest N AdbSite rows,
removes the other AdbSite rows and the CoreSite rows under the band (so no kit cell or kit filler
lands beside an adiabatic cell: issue 11 saw a kit fill_1 in a one-site gap give NW.b), and places
adb_tap at both ends of every band row and every 30 um between (LOCKED). The filler step fills the
band with adb_fill_* (they carry the rails, wells and phase tracks) and the CoreSite rows with the
kit's fillers. The kit's DRC of the routed block, with LU.a and LU.b, is the latch-up check.

### The PDN

pdngen's followpins follow the rows, and with AdbSite rows present they put VDD where VSS must be
(kit-notes). pdn_pre.tcl takes the AdbSite rows out and puts CoreSite rows (R0, MX) into the band
for pdngen, so that every band row gets VSS at its bottom and top and VDD in its middle, the
template's rails; pdn_post.tcl puts the AdbSite rows back and removes every PDN via and via-stack
pad (Via1..TopVia1, Metal2..Metal5) inside the band: a TopMetal1 strap's via stack would land
Metal2 on a cell's Y / Y_N / PC and Metal3 on the phase tracks (issue 11 saw the LVS short). The
band's rails are Metal1 from the core ring's left side to its right side and are fed there; an
adiabatic cell draws no current from VDD (well bias) and little from VSS. dont_touch instances are
skipped by global_connect (ODB-0383), so pdn_pre.tcl lifts dont_touch for the PDN step and
pdn_post.tcl restores it. The kit's LVS of the routed block checks every supply pin's rail.

### The phases

Described in docs/template.md ("In OpenROAD-flow-scripts"): phases.tcl, run before global
routing, draws the four tracks of every band row, four Metal4 spines with the top-level pins, and
one Via2 per adiabatic instance, all as special wiring of the phase nets.

### STA

One clock per phase, on the phase's port, as docs/liberty-adiabatic.md derives them
(`flow/liberty/adiabatic_lib.py --sdc F` prints the four `create_clock` lines and the clock
transition). ORFS times with ideal clocks until CTS and with **propagated** clocks from CTS on
(`set_propagated_clock [all_clocks]` in its CTS, route and final-report scripts; no variable
turns it off). A propagated clock ignores `set_clock_transition`: PC's slew and edge then come
from the port, in the port's thresholds, which are the first library's (the kit's: edge at 50 %,
slew 20-80 %). Without more, PC has slew 0 at every adiabatic cell, the cells' tables (indexed by
PC's slew from 20 ns) are extrapolated to a delay of 0.02 ns, and ORFS reports a clean block with
slacks that mean nothing; the first runs of issue 11 did exactly that (setup slack 24.98 ns per
stage instead of 2.48). So a four-phase SDC for ORFS says where the port's edge is and how it
ramps, for a ramp of R = T/4 whose 10 % point is the clock edge (examples/orfs/adb_chain32):

    create_clock -name pc0 -period 100 -waveform {2.5 52.5} [get_ports pc0]     ;# ... pc1..pc3
    set_clock_transition 20 [get_clocks {pc0 pc1 pc2 pc3}]         ;# 0.8 R: ideal clocks
    set_clock_latency -source 10 [get_clocks {pc0 pc1 pc2 pc3}]    ;# 0.4 R: the port's 50 % point
    set_clock_latency -10 [get_clocks {pc0 pc1 pc2 pc3}]           ;# ideal only: back to 10 %
    set_input_transition 15 [get_ports {pc0 pc1 pc2 pc3}]          ;# 0.6 R: 20-80 % of the ramp

With propagated clocks OpenSTA converts the port's 50 % edge to the adiabatic Liberty's 10 %
(-0.4 R) and its 20-80 % slew to 10-90 % (x 4/3 = 0.8 R): PC arrives at every cell at the edge
of the SDC with slew 0.8 R, exactly as with ideal clocks. The phase lines get no clock tree (CTS
skips the special nets: CTS-0116) and no parasitics of their own (special wiring), so the
propagated network delay is that conversion only. For another frequency scale all four numbers
with R. CMOS cells clocked by a phase (if_sync, if_sense) have the kit's 50 % thresholds and see
the port's 50 % point, which is the right one for them when propagated.

run.py checks it on 6_final (6_final.spef, typ): every adiabatic instance has one clock on PC, the
one whose port drives PC's net; setup and hold paths from its outputs are launched by that clock
with positive slack; setup slack into another adiabatic cell is below one phase (a receiver two
phases late has more: docs/liberty-adiabatic.md); and the same paths give the same PC slew,
arrivals and slacks with ORFS's propagated clocks (6_final.sdc) as with the ideal clocks of the
design's constraint.sdc. reports/orfs.md shows the worst figures and one stage's report_checks.
Planted: ORFS's SDC without the transition and latency lines must fail that check. CTS sees the
phase clocks on special nets and skips them; the clock nets of CMOS logic get their tree as
usual, and cmos_icg counts as a clock-gate cell.

## Sign-off (flow/orfs/run.py)

ORFS's `make lvs` fails as installed (ODB-0287 on a master missing from CDL_FILE, then a truncated
6_final.cdl; write_cdl drops fillers unless -include_fillers). run.py therefore:

- writes the block's CDL with `write_cdl -include_fillers` from 6_final.odb and puts the kit's and
  etchphase's CDL in front of it (write_cdl writes the top only);
- removes the texts of every subcell from a copy of 6_final.gds (the kit's strict-port LVS otherwise
  makes port names like "A|din[6]" from merged subcell labels);
- runs the kit's run_drc.py (all rules, --no_density) on 6_final.gds and run_lvs.py on the copy
  (flow/signoff/kit.py: violations from the report items, LVS from the log's match line);
- counts instances per master before synthesis (yosys elaborates the RTL) and in 6_final.odb: every
  master the RTL instantiates must still be there as often;
- reads ORFS's STA figures (6_report.json: worst setup/hold slack, violation counts) and runs
  check_setup (unconstrained endpoints, unclocked registers, loops) and the adiabatic STA check
  (STA above) on 6_final.

Planted faults (tests/cases/orfs/*.toml, `--faults`): the USE CLOCK LEF of issue 11 (cmos_icg and
cmos_clkmux2 clock pins) must lose cells; a phase Via2 on the next phase's track and a VDD via onto
an adiabatic cell's Y pin (ETCHPHASE_PLANT, rerun from CTS's result) must fail LVS; the routed
adb_chain32 with only the first and last adb_tap of each band row must fail the kit's DRC with LU.a;
ORFS's 6_final.sdc of adb_chain32 without set_input_transition and set_clock_latency must fail the
adiabatic STA check. A design's kit sign-off and its planted faults run side by side once its ORFS
run is done (the faults need only that run's results).
Seen while building it: without the output-less instances kept, the cell count caught
eliminate_dead_logic removing pcg_clamp_gs and pcg_clamp_ref. The CI test is
tests/checks/orfs.py; the figures of the last run are in reports/orfs.md.
