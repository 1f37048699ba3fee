# flow/liberty: Liberty, LEF and Verilog views of the CMOS interface cells

    python3 flow/liberty/make_lib.py                 # the future `make lib`: draw, extract, characterise, write
    python3 flow/liberty/make_lib.py --from-tables   # write the views from the committed tables only (< 1 s)

Cells: if_sync, if_sense, cmos_icg, cmos_clkmux2 (docs/cmos.md). Written, byte-identical from run
to run:

| file | what |
|---|---|
| lib/liberty/etchphase_cmos_tables.json | every measured table, all corners, and the date of characterisation |
| lib/liberty/etchphase_cmos_typ_1p20V_25C.lib | mos_tt, 1.20 V, 25 C |
| lib/liberty/etchphase_cmos_slow_1p08V_125C.lib | mos_ss, 1.08 V, 125 C |
| lib/liberty/etchphase_cmos_fast_1p32V_m40C.lib | mos_ff, 1.32 V, -40 C |
| lib/lef/etchphase_cmos.lef | the four cells' LEF from `etchphase cell`, merged (SITE CoreSite from the kit's LEF) |
| lib/verilog/etchphase_cmos.v | Verilog views with specify (path delays fast:typ:slow, timing checks) |

## Method

- Netlists: `etchphase cell` draws the cells into a fresh folder every run (never reused), flow/extract/extract.py
  extracts them with Magic (C only) and checks them against cdl/ (build/liberty/extract). The
  cells carry their own well and substrate ties, so the extracted ports are the CDL's.
  common.sim_netlist renames the internal nets to the CDL's names (device matching), sorts the
  elements (Magic's order changes from run to run and ngspice's last digits with it) and sets
  `pre_layout=0` on every device (the extracted capacitances replace the model's layout estimate;
  with `pre_layout=1` the delays come out 0.5-5.5 % longer, measured on the check_arcs points).
- Benches (cells.py): ideal PWL ramps (20-80 % time = the table slew, as the kit's thresholds),
  a capacitor per output, latch states set by the input sequence or by `.ic` held during the
  initial operating point. Delays 50-50 %, transitions 20-80 %. Each point checks that its outputs
  have settled to within 1 % of the rail at the end of its window (else it stops with the point).
- Tables: the kit's indices (7 slews 0.0186..2.5074 ns x 7 loads 0.001..0.3 pF; constraints 4 x 4
  over 0.0186..2.5074 ns), units and thresholds as sg13g2_stdcell_*.lib.
  - delay/transition and internal energy per arc (output rising: VDD energy - C_load VDD^2;
    falling: VDD energy; if_sync's PC->Y/Y_N: VDD energy alone, the load is charged from PC);
  - input pin capacitance: charge from the pin's source / VDD at 0.0966 ns, in every state
    measured (the range), the mean of them the value;
  - passive (input-only) internal power per input pin and state, 7 slews;
  - state-dependent leakage (VDD current after 6 ns of constant inputs, latch nodes held by .ic
    and checked), cell_leakage_power the mean;
  - setup/hold by bisection to 3 ps, criteria in cells.py at each task: a "pass" is the output
    reaching 50 % within 1.1 x the unconstrained delay (+2 ps) and 90 % at the end, or staying
    within 10 % of its rail; the passing end of the bracket is reported.
- Liberty (libwrite.py): pg_pin VDD/VSS, voltage_map, statetable + state_function for the latch
  behaviour, `dont_use : true` (instantiated by hand), cmos_icg with
  `clock_gating_integrated_cell : "latch_posedge"` and the clock_gate_clock/enable/out pin
  attributes, as the kit's lgcp_1.

| cell | arcs | constraints |
|---|---|---|
| cmos_icg | CLK->GCLK positive_unate | GATE setup_rising / hold_rising vs CLK |
| if_sync | PC->Y, PC->Y_N positive_unate (pass gates) | D setup_rising, hold_rising, hold_falling vs PC |
| if_sense | EN->Q rising_edge (non_unate), A->Q rise, A_N->Q fall | A, A_N setup_falling / hold_falling vs EN (rising rails only: a falling rail never changes Q) |
| cmos_clkmux2 | A0->X, A1->X positive_unate (no S->X arc: S changes X only while both clocks are low, when X is 0) | S setup_rising / hold_rising vs A0 and vs A1 |

## Running ngspice

One persistent ngspice per circuit and slot in pipe mode (`ngspice -p`, `.spiceinit` of the kit
with `set num_threads=1`), each point `alterparam` + `reset` + `tran` + `meas`; the tasks run in
lock-step rounds (all cells and corners together), the points of a round dealt to the slots in a
fixed order, so the results do not depend on thread timing (checked: two full runs, same bytes).
`tran 10p T 0 tmax` with `.option trtol=1 reltol=1e-4`: delays within 0.1 % of a 2 ps-step run.
Delay-table points use tmax from 5 ps (fast input or small load) to 100 ps (slow edges): within
about 2 ps of a 3 ps-step run (energies within 5 %); setup/hold points use 100 ps.

## Checks (exit 1 on failure; --selftest also shows each failing on damaged input)

| script | what | time |
|---|---|---|
| check_regen.py [--fast \| --corners C] | make_lib.py (draw, extract, ngspice) into a fresh folder, every file compared byte for byte with lib/ after the documented rounding (tables JSON 6 digits, Liberty 5; headers dated from the committed tables); --damaged DIR copies must differ (tests/cases/liberty); --fast writes from the committed tables only | ~250 s idle (about 34 min of CPU; 528-618 s wall under load) / 0.7 s |
| check_sta.py | OpenSTA reads our Liberty with the kit's of the same corner, paths through every cell (sta_path.v) | 1.2 s |
| check_arcs.py | every timing arc of every cell re-simulated by its own decks (no code of char.py/cells.py), 3 corners x 2 points: 14 delay arcs (delay and transition within 10 % of the interpolated table) and 22 setup/hold arcs (the data edge passes at the table value + m and fails at value - m, m = max(10 %, 10 ps)); a Liberty that lost an arc fails | 53-139 s |
| check_lefgds.py ($PYTHON_EXE) | every LEF pin rectangle on its labelled GDS pin shape, the pin's LEF rectangles covering its merged GDS pin shapes exactly, every GDS pin in the LEF, all routing metal under a LEF pin or OBS, SIZE = prBoundary; `--all-cells --work DIR --cases tests/cases/lef` does it for every cell of `etchphase cell --all` and lib/lef (tests/checks/lef_views.py) | 0.3 s / 0.7 s |
| check_verilog.sh | iverilog -Wall clean (4 option sets), testbench tb_cmos.v passes, planted fault fails | 0.2 s |

summary.py prints the tables of reports/cmos-lib.md.

## char2/: the next version of the characteriser (issue 16)

flow/liberty/char2/{common,cells,char}.py are this flow's characteriser with driver-shaped inputs
(a kit sg13g2_inv_16 with a capacitor calibrated per pin, direction and slew: the 20-80 % time at
the pin is the table slew), delays from the pin's own 50 %, the kit's split of internal energy
(V (Q_VDD + Q_VSS) / 2 - C_L V^2 / 2, the related pin's passive energy on that pin), leakage with
the gate current of the inputs held high, and `.option reltol=1e-5` (docs/characterisation.md).
char2/kitcells.py holds benches of the kit's inv_1, dfrbp_1 and lgcp_1 for kit_fidelity.py
(`make kit-fidelity` -> reports/kit-fidelity.md; tests/checks/kit_fidelity.py: the light check,
a convergence run with reltol and step limits halved, planted faults in tests/cases/kit_fidelity/).
make_lib.py and pcg_lib.py do not use it yet: lib/liberty is still the flow above.
