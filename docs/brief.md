# The user's brief, item by item

Every call, cell, template rule, view, proof, CI check and planted fault the user asked for (the
developers' guide and the issues that brought them: #2-#16, #20, and the open issues that still
carry one), one row each, with the tests that show it (`shown by`: a test of tests/flow_tests.py or
tests/checks/ that CI runs, or `cargo:NAME` for a Rust #[test]) and the key of the row of
reports/unmet.csv that says what is missing (`unmet`). A row holds a test, an unmet row, or both
(built in part). `flow/release/brief.py` checks the table in CI (tests/checks/brief.py): a row with
neither fails, and so does a test CI does not run, an unmet key that is not in reports/unmet.csv, an
unmet row that no row here names, and a cell of `etchphase cell --list` without its `cell:` row.
reports/unmet.csv is empty only when every row here is built and met.

Sources: D = the developers' guide (the user's calls, the rules of the field, what every check must
be); #N = the issue that asked for the item.

## Calls

| id | kind | item | source | shown by | unmet |
|---|---|---|---|---|---|
| call-cell | call | `etchphase cell pfal_buf_x1 --out build/`: GDS, CDL and LEF of one cell, well under a second | D, #2 | test_call_cell, test_cell_views_budget | |
| call-cell-all | call | `etchphase cell --all --out DIR` (a progress line per cell, under 2 s) and `cell --list` | #3 | test_cell_all_budget, test_budget_limits | |
| call-array | call | `etchphase array --all --abut 4x3`: the abutment array (every ordered pair of neighbours, flipped rows, taps within the latch-up distance), kit DRC 0 | D, #3 | test_signoff_all | |
| call-chain | call | `etchphase chain --stages 32 --phases 4`: the chain built, routed by OpenROAD, kit DRC 0, LVS match | D, #7 | test_call_chain32, test_chain8, test_cli_chain_scale | |
| call-chip | call | `etchphase chip --pads --seal`: the chain, the CMOS interface and reference, sg13g2_io pads, seal ring, filler | D, #12 | test_chip_pads_seal_faults | chip-signoff |
| call-char | call | `etchphase char --corner typ,slow`: ngspice decks, one session per corner, tables, Liberty, datasheets | D, #5, #16 | test_char_reproduces_table, test_cli_char_runs | |
| call-corners-all | call | `make corners-all`: the remaining corners fast, sf, fs | D, #5 | test_char_corners_subset | corners-all |
| call-pcg-eq2 | call | `etchphase pcg eq2`: Eq. (2) for L = 1 mH and Ce = 500 fF, full and approximate form, r_ds from pcg_drv's operating point in ngspice, inputs printed | #4 | test_pcg_ring, test_pcg_eq2_values | |
| call-adder | call | `etchphase chain --adder 4 --family ecrl` (and pfal): the 4-bit pipelined ripple-carry adder as a placed, routed, signed-off block | #14 | test_adder_block | |
| call-drc-lvs | call | `make drc`, `make lvs`: the kit's checkers on every cell and the array in parallel, summary table in reports/signoff.md | #2, #3 | test_signoff_all | |
| call-lib | call | `make lib`: the CMOS Liberty and LEF regenerated; a test fails when the committed files differ | #6 | test_cmos_liberty_by_simulation, test_cmos_lib_views | |
| call-datasheets | call | `make datasheets`: one Markdown page per cell with its table, pins, schematic and plots | #5 | test_datasheets_current | |
| call-views | call | `make views`: the library for ORFS under build/views/etchphase_sg13g2/ | #11 | test_views_library | |
| call-orfs | call | a five-line config.mk that includes lib/etchphase.mk, ORFS's `make`: a block the kit's DRC and LVS sign off | #11 | test_orfs_adb_chain32, test_orfs_cmos_gate | orfs-user-datapath |
| call-chip-signoff | call | `make chip-signoff`: the kit's DRC with density and LVS of the whole chip, in CI if it fits | #12 | test_io_cells_kit_lvs | chip-signoff |
| call-pcg-report | call | `make pcg-report`: reports/generator.md with its sweep, tables and plots regenerated | #4 | test_pcg_ring | headline-figures-ci |
| call-chain-system | call | `make chain-system`, `make chain-report`: the whole-system runs and reports/chain.md | #7, #13 | test_chain8_system, test_chain_energy_convergence | headline-figures-ci |
| call-kit-xor | call | `make kit-xor`: every cell against every kit cell, reports/kit-xor.md | #3 | test_kit_xor | |
| call-release | call | `make release VERSION=x.y.z`: refused while the unmet list holds a row | #15 | test_unmet_list | |
| call-setup | call | README's two commands, `make` and `make test`, do all set-up on a fresh machine; .ci/run calls `make test` | D, #2, #20 | test_setup_tools_check, test_setup_debian_packages | |

## Cells

| id | kind | item | source | shown by | unmet |
|---|---|---|---|---|---|
| cell:pfal_buf_x1 | cell | pfal_buf_x1: PFAL buffer, dual rail (Y = A); kit DRC 0 in context and LVS match, works after extraction (Verilog model, typ and slow), characterised (lib/char), Liberty, Verilog | #2 | test_signoff_all, test_extraction_and_function, test_char_reproduces_table, test_adiabatic_liberty, test_verilog_models |  |
| cell:pfal_buf_x2 | cell | pfal_buf_x2: PFAL buffer, double drive; kit DRC 0 in context and LVS match, works after extraction (Verilog model, typ and slow), characterised (lib/char), Liberty, Verilog | #3 | test_signoff_all, test_extraction_and_function, test_char_reproduces_table, test_adiabatic_liberty, test_verilog_models |  |
| cell:pfal_inv_x1 | cell | pfal_inv_x1: PFAL inverter (Y = !A); kit DRC 0 in context and LVS match, works after extraction (Verilog model, typ and slow), characterised (lib/char), Liberty, Verilog | #3 | test_signoff_all, test_extraction_and_function, test_char_reproduces_table, test_adiabatic_liberty, test_verilog_models |  |
| cell:pfal_inv_x2 | cell | pfal_inv_x2: PFAL inverter, double drive; kit DRC 0 in context and LVS match, works after extraction (Verilog model, typ and slow), characterised (lib/char), Liberty, Verilog | #3 | test_signoff_all, test_extraction_and_function, test_char_reproduces_table, test_adiabatic_liberty, test_verilog_models |  |
| cell:pfal_and2_x1 | cell | pfal_and2_x1: PFAL AND2/NAND2 (Y = A & B); kit DRC 0 in context and LVS match, works after extraction (Verilog model, typ and slow), characterised (lib/char), Liberty, Verilog | #3 | test_signoff_all, test_extraction_and_function, test_char_reproduces_table, test_adiabatic_liberty, test_verilog_models |  |
| cell:pfal_or2_x1 | cell | pfal_or2_x1: PFAL OR2/NOR2 (Y = A \| B); kit DRC 0 in context and LVS match, works after extraction (Verilog model, typ and slow), characterised (lib/char), Liberty, Verilog | #3 | test_signoff_all, test_extraction_and_function, test_char_reproduces_table, test_adiabatic_liberty, test_verilog_models |  |
| cell:pfal_xor2_x1 | cell | pfal_xor2_x1: PFAL XOR2/XNOR2 (Y = A ^ B); kit DRC 0 in context and LVS match, works after extraction (Verilog model, typ and slow), characterised (lib/char), Liberty, Verilog | #3 | test_signoff_all, test_extraction_and_function, test_char_reproduces_table, test_adiabatic_liberty, test_verilog_models |  |
| cell:pfal_mux2_x1 | cell | pfal_mux2_x1: PFAL MUX2 (Y = S ? B : A); kit DRC 0 in context and LVS match, works after extraction (Verilog model, typ and slow), characterised (lib/char), Liberty, Verilog | #3 | test_signoff_all, test_extraction_and_function, test_char_reproduces_table, test_adiabatic_liberty, test_verilog_models |  |
| cell:pfal_maj3_x1 | cell | pfal_maj3_x1: PFAL majority / full-adder carry (Y = A & B \| A & C \| B & C); kit DRC 0 in context and LVS match, works after extraction (Verilog model, typ and slow), characterised (lib/char), Liberty, Verilog | #14 | test_signoff_all, test_extraction_and_function, test_char_reproduces_table, test_adiabatic_liberty, test_verilog_models |  |
| cell:pfal_xor3_x1 | cell | pfal_xor3_x1: PFAL XOR3/XNOR3, full-adder sum (Y = A ^ B ^ C); kit DRC 0 in context and LVS match, works after extraction (Verilog model, typ and slow), characterised (lib/char), Liberty, Verilog | #14 | test_signoff_all, test_extraction_and_function, test_char_reproduces_table, test_adiabatic_liberty, test_verilog_models |  |
| cell:pfal_buf_x4 | cell | pfal_buf_x4: PFAL buffer, quadruple drive; kit DRC 0 in context and LVS match, works after extraction (Verilog model, typ and slow), characterised (lib/char), Liberty, Verilog | #14 | test_signoff_all, test_extraction_and_function, test_char_reproduces_table, test_adiabatic_liberty, test_verilog_models |  |
| cell:ecrl_buf_x1 | cell | ecrl_buf_x1: ECRL buffer, dual rail (Y = A); kit DRC 0 in context and LVS match, works after extraction (Verilog model, typ and slow), characterised (lib/char), Liberty, Verilog | #3 | test_signoff_all, test_extraction_and_function, test_char_reproduces_table, test_adiabatic_liberty, test_verilog_models |  |
| cell:ecrl_buf_x2 | cell | ecrl_buf_x2: ECRL buffer, double drive; kit DRC 0 in context and LVS match, works after extraction (Verilog model, typ and slow), characterised (lib/char), Liberty, Verilog | #14 | test_signoff_all, test_extraction_and_function, test_char_reproduces_table, test_adiabatic_liberty, test_verilog_models |  |
| cell:ecrl_buf_x4 | cell | ecrl_buf_x4: ECRL buffer, quadruple drive; kit DRC 0 in context and LVS match, works after extraction (Verilog model, typ and slow), characterised (lib/char), Liberty, Verilog | #14 | test_signoff_all, test_extraction_and_function, test_char_reproduces_table, test_adiabatic_liberty, test_verilog_models |  |
| cell:ecrl_inv_x1 | cell | ecrl_inv_x1: ECRL inverter (Y = !A); kit DRC 0 in context and LVS match, works after extraction (Verilog model, typ and slow), characterised (lib/char), Liberty, Verilog | #14 | test_signoff_all, test_extraction_and_function, test_char_reproduces_table, test_adiabatic_liberty, test_verilog_models |  |
| cell:ecrl_and2_x1 | cell | ecrl_and2_x1: ECRL AND2/NAND2 (Y = A & B); kit DRC 0 in context and LVS match, works after extraction (Verilog model, typ and slow), characterised (lib/char), Liberty, Verilog | #14 | test_signoff_all, test_extraction_and_function, test_char_reproduces_table, test_adiabatic_liberty, test_verilog_models |  |
| cell:ecrl_or2_x1 | cell | ecrl_or2_x1: ECRL OR2/NOR2 (Y = A \| B); kit DRC 0 in context and LVS match, works after extraction (Verilog model, typ and slow), characterised (lib/char), Liberty, Verilog | #14 | test_signoff_all, test_extraction_and_function, test_char_reproduces_table, test_adiabatic_liberty, test_verilog_models |  |
| cell:ecrl_xor2_x1 | cell | ecrl_xor2_x1: ECRL XOR2/XNOR2 (Y = A ^ B); kit DRC 0 in context and LVS match, works after extraction (Verilog model, typ and slow), characterised (lib/char), Liberty, Verilog | #14 | test_signoff_all, test_extraction_and_function, test_char_reproduces_table, test_adiabatic_liberty, test_verilog_models |  |
| cell:ecrl_maj3_x1 | cell | ecrl_maj3_x1: ECRL majority / full-adder carry (Y = A & B \| A & C \| B & C); kit DRC 0 in context and LVS match, works after extraction (Verilog model, typ and slow), characterised (lib/char), Liberty, Verilog | #14 | test_signoff_all, test_extraction_and_function, test_char_reproduces_table, test_adiabatic_liberty, test_verilog_models |  |
| cell:ecrl_xor3_x1 | cell | ecrl_xor3_x1: ECRL XOR3/XNOR3, full-adder sum (Y = A ^ B ^ C); kit DRC 0 in context and LVS match, works after extraction (Verilog model, typ and slow), characterised (lib/char), Liberty, Verilog | #14 | test_signoff_all, test_extraction_and_function, test_char_reproduces_table, test_adiabatic_liberty, test_verilog_models |  |
| cell:n2n2p_buf_x1 | cell | n2n2p_buf_x1: 2N-2N2P buffer, dual rail (Y = A); kit DRC 0 in context and LVS match, works after extraction (Verilog model, typ and slow), characterised (lib/char), Liberty, Verilog | #3 | test_signoff_all, test_extraction_and_function, test_char_reproduces_table, test_adiabatic_liberty, test_verilog_models |  |
| cell:pfal2_buf_x1 | cell | pfal2_buf_x1: two-phase PFAL buffer with MT (Y = A); kit DRC 0 and LVS match; evaluates on two sinusoidal clocks, characterised, Liberty, Verilog, datasheet | #14 | test_signoff_all | two-phase |
| cell:pfal2_inv_x1 | cell | pfal2_inv_x1: two-phase PFAL inverter with MT (Y = !A); kit DRC 0 and LVS match; evaluates on two sinusoidal clocks, characterised, Liberty, Verilog, datasheet | #14 | test_signoff_all | two-phase |
| cell:pfal2_and2_x1 | cell | pfal2_and2_x1: two-phase PFAL AND2/NAND2 with MT (Y = A & B); kit DRC 0 and LVS match; evaluates on two sinusoidal clocks, characterised, Liberty, Verilog, datasheet | #14 | test_signoff_all | two-phase |
| cell:pfal2_or2_x1 | cell | pfal2_or2_x1: two-phase PFAL OR2/NOR2 with MT (Y = A \| B); kit DRC 0 and LVS match; evaluates on two sinusoidal clocks, characterised, Liberty, Verilog, datasheet | #14 | test_signoff_all | two-phase |
| cell:pfal2_xor2_x1 | cell | pfal2_xor2_x1: two-phase PFAL XOR2/XNOR2 with MT (Y = A ^ B); kit DRC 0 and LVS match; evaluates on two sinusoidal clocks, characterised, Liberty, Verilog, datasheet | #14 | test_signoff_all | two-phase |
| cell:adb_tap | cell | adb_tap: double-height well and substrate tap; kit DRC 0 and LVS match, DC test at every corner, Liberty (physical) | #3 | test_signoff_all, test_extraction_and_function, test_adiabatic_liberty |  |
| cell:adb_fill_1 | cell | adb_fill_1: double-height filler, 1 site; kit DRC 0 and LVS match, DC test at every corner, Liberty (physical) | #3 | test_signoff_all, test_extraction_and_function, test_adiabatic_liberty |  |
| cell:adb_fill_2 | cell | adb_fill_2: double-height filler, 2 sites; kit DRC 0 and LVS match, DC test at every corner, Liberty (physical) | #3 | test_signoff_all, test_extraction_and_function, test_adiabatic_liberty |  |
| cell:adb_fill_4 | cell | adb_fill_4: double-height filler, 4 sites; kit DRC 0 and LVS match, DC test at every corner, Liberty (physical) | #3 | test_signoff_all, test_extraction_and_function, test_adiabatic_liberty |  |
| cell:adb_decap_4 | cell | adb_decap_4: double-height decoupling VDD-VSS, 4 sites; kit DRC 0 and LVS match, DC test at every corner, Liberty (physical) | #3 | test_signoff_all, test_extraction_and_function, test_adiabatic_liberty |  |
| cell:adb_decap_8 | cell | adb_decap_8: double-height decoupling VDD-VSS, 8 sites; kit DRC 0 and LVS match, DC test at every corner, Liberty (physical) | #3 | test_signoff_all, test_extraction_and_function, test_adiabatic_liberty |  |
| cell:pcg_drv | cell | pcg_drv: power-clock shifter driver: inverter, PMOS W/L 10x NMOS (the paper's shifter: pMOS W/L ten times nMOS W/L, sg13_lv); kit DRC 0, LVS match, in the ring tests, Liberty and LEF | #4 | test_signoff_all, test_pcg_ring, test_pcg_liberty |  |
| cell:pcg_drv_hv | cell | pcg_drv_hv: power-clock shifter driver, thick-oxide sg13_hv devices (high VT); kit DRC 0, LVS match as sg13_hv, in the chain's generator; Liberty like pcg_drv | #13 | test_signoff_all, test_drv_hv_thick_oxide, test_generator_startup_and_swing, test_chain8_system | pcg-cells-views, shifter-driver-10x |
| cell:pcg_start | cell | pcg_start: power-clock generator start-up: holds PC0 low through the supply ramp, then kicks it high; kit DRC 0, LVS match; every generator starts from the ramp with it; Liberty | #13 | test_signoff_all, test_generator_startup_and_swing | pcg-cells-views |
| cell:pcg_x2_hv | cell | pcg_x2_hv: two-phase LC generator core: cross-coupled sg13_hv inverter pair between PA and PB; kit DRC 0, LVS match, starts from the ramp at three corners; Liberty; placed and routed in a block | #13 | test_signoff_all, test_generator_startup_and_swing | pcg-cells-views |
| cell:pcg_clamp_gs | cell | pcg_clamp_gs: phase-line clamp pair, gates on their sources (the paper's first variant); kit DRC 0, LVS match, DC limits, Liberty; swing within the template's limit | #4 | test_signoff_all, test_pcg_ring, test_pcg_liberty | clamp-gs-overshoot |
| cell:pcg_clamp_ref | cell | pcg_clamp_ref: phase-line clamp pair, gates on VREFP / VREFN (the paper's second variant, references chosen for 1.2 V); kit DRC 0, LVS match, DC limits, Liberty | #4 | test_signoff_all, test_pcg_ring, test_pcg_liberty, test_generator_startup_and_swing |  |
| cell:if_sync | cell | if_sync: CMOS-to-adiabatic synchroniser: D latched while PC low, Y/Y_N follow PC; kit DRC 0, LVS match, placed and routed among kit cells, abutting kit cells, Liberty typ/slow/fast, LEF, Verilog; works after extraction | #6 | test_signoff_all, test_cmos_block, test_cmos_abutment_array, test_cmos_liberty_by_simulation, test_cmos_lib_views, test_cmos_function | cmos-liberty-complete, interface-crossover |
| cell:if_sense | cell | if_sense: adiabatic-to-CMOS sense latch: Q captures A/A_N while EN high; kit DRC 0, LVS match, placed and routed among kit cells, abutting kit cells, Liberty typ/slow/fast, LEF, Verilog; works after extraction | #6 | test_signoff_all, test_cmos_block, test_cmos_abutment_array, test_cmos_liberty_by_simulation, test_cmos_lib_views, test_cmos_function | cmos-liberty-complete, interface-crossover |
| cell:cmos_icg | cell | cmos_icg: integrated clock gate: GCLK = CLK & GATE latched while CLK low; kit DRC 0, LVS match, placed and routed among kit cells, abutting kit cells, Liberty typ/slow/fast, LEF, Verilog; works after extraction | #6 | test_signoff_all, test_cmos_block, test_cmos_abutment_array, test_cmos_liberty_by_simulation, test_cmos_lib_views, test_cmos_function | cmos-liberty-complete |
| cell:cmos_clkmux2 | cell | cmos_clkmux2: glitch-aware clock mux: X = S ? A1 : A0, S taken while both clocks low; kit DRC 0, LVS match, placed and routed among kit cells, abutting kit cells, Liberty typ/slow/fast, LEF, Verilog; works after extraction | #6 | test_signoff_all, test_cmos_block, test_cmos_abutment_array, test_cmos_liberty_by_simulation, test_cmos_lib_views, test_cmos_function | cmos-liberty-complete |
| cell:pcg_q4_hv | cell | pcg_q4_hv: the four-phase LC generator core (two hv cross-coupled tanks locked in quadrature by rhigh and cap_cmim) as one CoreSite row cell, 144.00 x 3.78 um, beside one pcg_start and two external inductors; kit DRC 0, LVS match; extracted; LEF pins on the GDS pins, read by OpenROAD; in lib/lef, lib/cdl, lib/verilog; Liberty like the clamps (pin loads, leakage) at typ/slow/fast; not a kit cell (kit-XOR); starts with its pcg_start at three corners | #13, #21 | test_signoff_all, cargo:pcg_q4_hv_row_cell_and_its_tracks, test_cmos_abutment_array, test_extraction_and_function, test_generator_q4_extracted, test_lef_vs_gds_all_cells, test_lef_read_by_openroad, test_views_library, test_pcg_liberty, test_kit_xor, test_generator_startup_and_swing, test_generator_q4_trim | q4-catalogue-inductors |
| cell:pcg_q4_trim | cell | pcg_q4_trim: the trim of one pcg_q4_hv tank (a 6-bit switched cap_cmim bank on the tank's lines P and N, 5 fF steps per line, nMOS switches to VSS gated by T0..T5) as one CoreSite row cell, 217.92 x 3.78 um; kit DRC 0, LVS match against its hand-written CDL (MIM areas and perimeters, switch W/L); each drawn MIM the CDL's w x l; P / N Metal3 tracks, T0..T5 Metal2; abutting the CMOS row cells and kit cells; extracted (Magic, --check against the CDL); LEF pins on the GDS pins, read by OpenROAD; in lib/lef, lib/cdl, lib/verilog; Liberty like the clamps at typ/slow/fast (P/N loads at code 0, code 63 in the header; T0..T5 loads; leakage; dont_use); not a kit cell (kit-XOR) | #22 | test_signoff_all, cargo:pcg_q4_trim_row_cell_pins_and_mims, test_cmos_abutment_array, test_extraction_and_function, test_lef_vs_gds_all_cells, test_lef_read_by_openroad, test_views_library, test_pcg_liberty, test_kit_xor, test_generator_q4_trim | q4-catalogue-inductors |

## Template rules

| id | kind | item | source | shown by | unmet |
|---|---|---|---|---|---|
| tpl-height | template | double height 7.56 um = two sg13g2_stdcell rows on the 0.48 um site; SITE AdbSite 0.48 x 7.56, CLASS CORE, SYMMETRY Y | #2 | cargo:height_is_two_kit_rows_on_the_m1_pitch, cargo:template_sits_on_the_kit_site_and_pitches, test_lef_in_openroad | |
| tpl-rails | template | VSS on both outer Metal1 rails; the middle Metal1 rail carries VDD only to bias the N-well, no cell draws current from it | #2 | test_signoff_all, test_openroad_places_adiabatic | |
| tpl-phases | template | the four phases PC0..PC3 on their own Metal3 tracks through every cell at a documented pitch, never on the shared rails | #2, #11 | cargo:phase_tracks_are_symmetric_about_the_middle, test_chain8, test_orfs_adb_chain32 | |
| tpl-pc-pin | template | each cell's PC pin reaches one phase: a Metal2 strap across the four tracks, the Via2 placed at assembly | #2, #11 | test_chain8, test_chain8_system, test_orfs_adb_chain32 | |
| tpl-abut | template | cells abut left-right and flip about X | #2, #3 | test_signoff_all | |
| tpl-pins | template | pins on the Metal2 (0.48 pitch) and Metal1 routing grid; LEF pins exactly the GDS pin shapes, OBS for the rest of the routing metal | #2, #11 | test_lef_vs_gds_all_cells, test_lef_read_by_openroad, cargo:metal_outside_the_pin_shape_becomes_obs | |
| tpl-taps | template | logic cells tapless, adb_tap placed so that LU.a/LU.b (20 um to a tie) hold, on the routed block too | #2, #11 | test_signoff_all, test_orfs_adb_chain32 | |
| tpl-rules | template | the kit's 5 nm grid in integer nm; rule values read from the kit's JSON by rule name; the tool's own checker names rules as the kit does | #2 | cargo:every_used_rule_is_in_the_kit_json, cargo:json_keys_follow_the_kit_deck, cargo:space_catches_parallel_and_corner_gaps, cargo:width_and_area_and_enclosure, test_planted_faults | |
| tpl-layers | template | the kit's layer names and GDS numbers (Activ, GatPoly, Cont, Metal1 ...) | #2 | cargo:layer_numbers_match_the_kit_layer_table | |
| tpl-geometry | template | geometry core: rectangles, Manhattan paths, polygons, via stacks and contact arrays from the rules, 8 orientations | #2 | cargo:eight_orientations_are_distinct_and_compose, cargo:path_becomes_overlapping_rects, cargo:polygon_fill_matches_rects, cargo:region_booleans_and_area | |
| tpl-sites | template | placed by OpenROAD (initialize_floorplan -additional_sites) beside CoreSite rows; pdngen with the AdbSite rows set aside, every supply pin on its rail | #2, #7, #11 | test_openroad_places_adiabatic, test_orfs_adb_chain32 | |
| tpl-two-phase | template | two-phase cells in the same frame, the two clocks on their own Metal3 tracks, tap/fill/decap reused | #14 | test_signoff_all | two-phase |
| tpl-cmos-rows | template | interface and generator cells in the kit's CoreSite rows (0.48 x 3.78, the kit's rails), abutting each other and kit cells in R0 and MX | #4, #6, #15 | test_cmos_abutment_array, test_cmos_block | |
| tpl-junction | template | the phases within -0.3 V .. VDD + 0.3 V at every corner (the PFAL junctions) | #13 | test_generator_startup_and_swing | chain-swing, clamp-gs-overshoot |
| tpl-own-layout | template | every layout drawn by the project: no kit cell copied, traced or nearly equal | D, #3, #15 | test_kit_xor | |

## Views

| id | kind | item | source | shown by | unmet |
|---|---|---|---|---|---|
| view-gds | view | GDS II from the project's own writer: the same bytes for the same input, dates from SOURCE_DATE_EPOCH, labels, references; read back by KLayout | #2 | test_gds_is_deterministic, cargo:same_input_same_bytes_and_records_are_well_formed, cargo:klayout_reads_back_every_shape_label_and_orientation, cargo:the_read_back_compare_catches_a_changed_coordinate | |
| view-cdl | view | the hand-written CDL of every cell, emitted as its view, never extracted; LVS compares the layout against it | D, #2 | test_cell_views_budget, test_signoff_all | |
| view-lef | view | LEF through lef21 (MACRO with SITE, SIZE, SYMMETRY, PINs with USE and DIRECTION, OBS) for every cell, read by OpenROAD | #2, #11, #15 | test_lef_vs_gds_all_cells, test_lef_read_by_openroad, test_lef_in_openroad, cargo:statement_ends_follow_the_lef_grammar | |
| view-lib-cmos | view | CMOS Liberty at typ, slow, fast: NLDM over the kit's 7x7 ranges, pin capacitance, setup/hold, internal power, state-dependent leakage, pg_pin, voltage_map, the ICG's clock_gating_integrated_cell, header with tool, version, date | #6, #16 | test_cmos_liberty_by_simulation, test_cmos_lib_views, test_kit_fidelity | cmos-liberty-complete, liberty-independent-check |
| view-lib-adiabatic | view | Liberty of the adiabatic and physical cells: each cell clocked by its phase, evaluate-to-hold delay from lib/char, pg_pin for VDD, VSS and the phase, area, leakage, pin capacitance | #11 | test_adiabatic_liberty, test_adiabatic_pins_subset | liberty-independent-check |
| view-lib-pcg | view | Liberty and LEF of the generator's row cells like the other row cells | #11, #13 | test_pcg_liberty | pcg-cells-views |
| view-corners | view | tables and Liberty at every corner the kit names (typ, slow, fast; sf and fs) | #5, #6 | test_char_reproduces_table, test_char_corners_subset | corners-all |
| view-verilog-adiabatic | view | Verilog of the adiabatic cells with specify (a latch clocked by its phase, delay from lib/char), one file, iverilog- and yosys-clean, with a testbench | #5, #11 | test_verilog_models, test_adiabatic_liberty, test_views_library | |
| view-verilog-cmos | view | Verilog with specify of the CMOS and generator cells | #6, #11 | test_cmos_lib_views, test_views_library | |
| view-char-tables | view | lib/char per cell and corner: output swing, energy per cycle at 1, 3 and 10 MHz, evaluate-to-hold delay; char reproduces them | #5, #15 | test_char_reproduces_table, test_char_corners_subset, test_adiabatic_resim | corners-all |
| view-datasheets | view | a datasheet per cell (table, pins, schematic, plots), equal to its regeneration from lib/char | #5 | test_datasheets_current | |
| view-physical-dc | view | the DC test of the cells without logic (leakage, decap capacitance) at every corner: lib/char/physical.csv and its datasheets | #5 | test_extraction_and_function | |
| view-orfs | view | build/views/etchphase_sg13g2/: one LEF with SITE AdbSite, GDS, CDL, Liberty per corner, Verilog, etchphase.mk and its Tcl hooks | #11 | test_views_library, test_orfs_adb_chain32, test_orfs_cmos_gate | |
| view-chain | view | the chain's GDS, its Verilog and CDL written from its description, the block's LEF, the placement and routing recipe | #7 | test_chain8 | |
| view-chip | view | the chip's GDS, Verilog and CDL from its description, the pad table (docs/chip.md) and the test plan (docs/test-plan.md) | #12 | test_chip_pads_seal_faults | chip-signoff |
| view-signoff-report | view | reports/signoff.md: every cell with its area, transistor count, DRC count and LVS result | #3 | test_signoff_all | |

## Proofs

| id | kind | item | source | shown by | unmet |
|---|---|---|---|---|---|
| proof-signoff | proof | every cell kit DRC 0 (all rules, --no_density) in its context and LVS "Netlists match" against its CDL; the abutment array DRC 0 | #2, #3 | test_signoff_all | |
| proof-function | proof | every logic cell after extraction equal to its Verilog model cycle by cycle at typ and slow, every input combination, real neighbours | #5, #15 | test_extraction_and_function | |
| proof-function-cmos | proof | the CMOS interface cells after extraction against their Verilog model | #20 | test_cmos_function | |
| proof-energy-period | proof | energy per cycle of the extracted pfal_buf_x1 falls as the period grows (1 MHz < 3 MHz < 10 MHz) | #5 | test_char_reproduces_table | energy-vs-period-corners |
| proof-drive | proof | a x2 (and x4) drive shows a measurable drive difference in characterisation | #3, #14 | test_drive_strengths | |
| proof-resim-adiabatic | proof | every adiabatic cell's energy and delay re-simulated by a bench that is not the characteriser's, within 10 % | #5, #15 | test_adiabatic_resim | planted-each-side |
| proof-resim-cmos | proof | every CMOS arc re-simulated within 10 % | #6, #15 | test_cmos_liberty_by_simulation | liberty-independent-check |
| proof-converged | proof | energies and delays only from converged runs: halved reltol and step move them under 1 % | D, #16 | test_char_reproduces_table, test_chain_energy_convergence, test_kit_fidelity | converged-everywhere |
| proof-vs-kit | proof | reports/vs-kit.md: each PFAL logic cell against the kit's nearest CMOS cell, energy per cycle and area, same bench, same footing | #5, #16 | | converged-everywhere, headline-figures-ci |
| proof-kit-fidelity | proof | the characteriser on kit inv_1, dfrbp_1, lgcp_1 against the kit's Liberty: delay, transition, internal power | #16 | test_kit_fidelity | kit-fidelity-timing, kit-fidelity-power |
| proof-extraction | proof | what Magic's C-only extraction with pre_layout=0 misses, against R+C and the models' estimate | #16 | test_extraction_fidelity | |
| proof-eq2 | proof | Eq. (2) recomputed for 1 mH and 500 fF with r_ds from the operating point, full and approximate forms | #4 | test_pcg_eq2_values | |
| proof-eq2-chain | proof | Eq. (2) with Ce from the extracted chain, and the L that sets the chosen frequency | #7 | test_chain8_system | |
| proof-ring | proof | the ring starts, its four phases in quarter-period order, both clamp variants, typ and slow, from the CDL and the extracted netlists | #4 | test_pcg_ring | |
| proof-ring-report | proof | frequency against Eq. (2), efficiency, phase error, swing, start-up time against the paper; Table 1's experiment; the sweep in reports/generator-sweep.csv; phase plots | #4 | test_pcg_ring | headline-figures-ci |
| proof-clamp-dc | proof | each clamp's current against phase voltage from -0.5 V to VDD + 0.5 V, stated limits checked | #4 | test_pcg_ring | |
| proof-clamp-ref | proof | pcg_clamp_ref's references chosen for 1.2 V: a swing closer to 0..VDD than pcg_clamp_gs | #4 | test_generator_startup_and_swing | clamp-gs-overshoot |
| proof-shifter-driver | proof | the shifter driver: a CMOS inverter with pMOS W/L ten times nMOS W/L, sized for the line current | #4 | test_pcg_ring | shifter-driver-10x |
| proof-gen-efficiency | proof | generator efficiency on the paper's load at or above the paper's 76 % with MOS devices | #4, #13 | | gen-efficiency |
| proof-gen-start | proof | every shipped generator starts from a 1 us 0 -> VDD ramp (no .ic, no uic) at typ, slow and fast, phases in order | #13 | test_generator_startup_and_swing, test_chain8_system | chip-startup-real-inductor |
| proof-matched-generator | proof | a generator whose drive is matched to its load, every supply made on chip from VDD, real inductors with ESR and pads | #13 | test_generator_startup_and_swing, test_generator_q4_extracted, test_generator_q4_trim | q4-catalogue-inductors |
| proof-chain-block | proof | the chain on AdbSite rows beside CoreSite rows, routed by OpenROAD, DRC 0, LVS match; its extracted load per phase | #7 | test_chain8, test_call_chain32, test_chain8_system | |
| proof-chain-system | proof | the whole system: the generator driving the extracted chain from the ramp, a pattern in through if_sync and out through if_sense bit for bit | #7, #13 | test_chain8_system | |
| proof-chain-vs-kit | proof | the 32-stage PFAL system below the kit's dfrbp_1 register per bit per stage, from VDD alone | #7, #13 | | chain32-vs-kit |
| proof-scale | proof | energy per bit per stage at 32, 128 and 512 stages beside the kit register, converged, plotted; at 512 a tenth of the register's | #13 | test_chain_energy_convergence | system-vs-length, chain512-moonshot |
| proof-interface | proof | interface cells that do not burn crossover current on phase-slewed inputs | D, #35 | | interface-crossover |
| proof-cmos-block | proof | the interface cells placed and routed among kit cells: merged GDS DRC 0, LVS match | #6 | test_cmos_block | |
| proof-sta | proof | OpenSTA reads every Liberty with the kit's and times a path through every cell | #6, #11 | test_cmos_lib_views, test_adiabatic_liberty | |
| proof-orfs | proof | the ORFS examples: route 0 violations, DRC 0, LVS match, no library cell removed, STA through every adiabatic cell | #11 | test_orfs_cmos_gate, test_orfs_adb_chain32 | orfs-user-datapath |
| proof-chip-signoff | proof | the chip: kit DRC with density 0 after the filler, kit LVS match | #12 | test_io_cells_kit_lvs | chip-signoff |
| proof-chip-pads | proof | every pad on the net of the pad table (read from the GDS), the seal ring closed | #12 | test_chip_pads_seal_faults | |
| proof-chip-system | proof | the chip core simulated as a system with its pads and real inductors from the supply ramp | #12 | | chip-startup-real-inductor |
| proof-two-phase | proof | two-phase PFAL: MT against conventional PFAL on sinusoidal clocks, Figs. 7-8, Tables 2-3, a two-phase chain | #14, #31 | | two-phase |
| proof-adder-block | proof | the 4-bit adder (ECRL, and PFAL) placed, routed, DRC 0, LVS match | #14 | test_adder_block | |
| proof-adder-system | proof | the adder with its generator: every sum and carry of a pseudo-random stream right, energy per addition against a kit CMOS adder | #14 | | adder-system |

## CI checks

| id | kind | item | source | shown by | unmet |
|---|---|---|---|---|---|
| ci-setup | ci | .ci/run on a clean clone with an empty HOME installs what it uses (apt-get, pip into a venv under build/, cargo) and checks the tools the image ships, one line naming what is missing | D, #20 | test_setup_tools_check, test_setup_debian_packages | |
| ci-time | ci | CI within 60 minutes on a loaded machine (120 hard), printing its wall and per-test times; over 60 minutes the unmet list says so | D, #20 | test_harness_times_table, test_unmet_ci_wall | ci-cpu-total |
| ci-counts | ci | limits by count (steps, iterations, cells, instructions), never by seconds | D, #20 | test_budget_limits, test_cell_views_budget, test_cell_all_budget, test_cli_chain_scale, test_kit_drc_driver, test_cli_char_runs | wall-clock-guards |
| ci-ngspice | ci | one run folder per worker, one thread per ngspice run, fixed seeds | D, #20 | test_benches_scan, test_benches_one_thread_runtime | run-folder-per-worker |
| ci-nokit | ci | a wrong kit (PDK_ROOT=.../nokit) gives one clear line and exit 2 from every command and Make target that reads the kit; ihp-sg13g2 whatever $PDK says | D, #20 | test_nokit_commands, test_nokit_make, test_nokit_pdk_env, test_cli_char_errors | |
| ci-unmet | ci | the unmet list printed at the end of every CI run, pass or fail; `make release` refused while it holds a row | D, #15 | test_unmet_list | |
| ci-brief | ci | this table: every row shown by a test CI runs or named in the unmet list, and the unmet list named here | #20 | test_brief_table | |
| ci-kit-drivers | ci | the kit DRC driver fails when run_drc.py or any sub-run fails; LVS decided from the log, not run_lvs.py's exit code | D, #15 | test_kit_drc_driver, test_kit_lvs_driver | |
| ci-no-stale | ci | CI never reuses a stale build and rewrites no committed file; missing data is an error, never a placeholder | #15 | test_verilog_models, test_cli_make_extract_incremental, test_char_reproduces_table | |
| ci-regen | ci | committed views and reports equal their regeneration | #6, #15, #20 | test_cmos_liberty_by_simulation, test_adiabatic_liberty, test_views_library, test_pcg_liberty, test_unmet_list, test_datasheets_current, test_adiabatic_pins_subset, test_char_corners_subset, test_signoff_all, test_kit_xor | reports-regenerated |
| ci-cli-errors | ci | bad input: one clear line and exit 2, no traceback or panic, nothing half-written, nothing of a previous run lost | D, #2, #16 | test_cli_errors, test_cli_misc_errors, test_cli_chain_bounds, test_cli_char_errors | cli-chip-pcg-chain |
| ci-char-runs | ci | char locks its folder, keeps finished corners, passes signals on, runs where it is started, extracts what it needs | #16 | test_cli_char_runs | |
| ci-chain-scale | ci | the chain bounded (65536 stages), with progress, linear in its stage count, a sensible default aspect | #16 | test_cli_chain_scale, test_cli_chain_bounds | |
| ci-extract | ci | extraction incremental (`make extract`) and deterministic | #16 | test_cli_make_extract_incremental, test_extraction_is_deterministic | |
| ci-planted-sides | ci | every gate with planted cases just past its limit on each side and of each kind | D, #24 | test_planted_faults | planted-each-side |
| ci-spec | ci | one spec file of sign-off values, and a test comparing every SDC, Liberty limit and flow setting with it | D, #27 | | signoff-spec |
| ci-liberty-independent | ci | each Liberty entry type compared with an independent simulation | D, #26 | test_cmos_liberty_by_simulation | liberty-independent-check |
| ci-headline | ci | each reported figure compared with an independent simulation in CI | D, #34 | test_adiabatic_resim | headline-figures-ci |
| ci-architecture | ci | one module per concern, explicit imports, no path hacks; a cell's function defined once | D, #33 | test_extraction_and_function | flow-package |

## Planted faults

| id | kind | item | source | shown by | unmet |
|---|---|---|---|---|---|
| fault-m1b | fault | one Metal1 spacing cut 10 nm under M1.b: the tool's own checker and the kit's DRC catch it | #2 | test_planted_faults | planted-each-side |
| fault-y-contact | fault | the only contact of pfal_buf_x1's Y removed: LVS fails | #2 | test_planted_faults | |
| fault-mux2-swap | fault | pfal_mux2_x1 with select and data swapped: LVS fails, and the extracted functional check | #3, #5 | test_planted_faults, test_extraction_and_function | |
| fault-pmos-drain | fault | pfal_buf_x1 with the only contact on a cross-coupled PMOS drain removed: LVS fails, and the extracted functional check | #3, #5 | test_planted_faults, test_extraction_and_function | |
| fault-and2 | fault | pfal_and2_x1 with two inputs swapped, and with an inner node cut: LVS fails | #3 | test_planted_faults | |
| fault-adder-cells | fault | ecrl_maj3_x1 inputs swapped, ecrl_xor3_x1 node cut: LVS fails | #14 | test_planted_faults | |
| fault-decap | fault | a decap with its gate contacts removed, and with a VDD strap run into VSS: the DC test and LVS fail | #5 | test_planted_faults | |
| fault-kit-copy | fault | a kit cell copied exactly, shifted 5 nm, with a shape added, at an offset in each orientation: the kit XOR check catches each | #3, #15 | test_kit_xor | |
| fault-ring | fault | the ring with an inductor removed, two phases swapped, the probes swapped: the ring check fails | #4 | test_pcg_ring | |
| fault-clamp | fault | weak clamps miss the clamp DC limits | #4 | test_pcg_ring | |
| fault-gen-start | fault | without pcg_start no generator starts; pcg_clamp_gs breaks the swing; pcg_q4_hv's lead on the lagging line breaks the order | #13 | test_generator_startup_and_swing | |
| fault-thick-oxide | fault | pcg_drv_hv without its ThickGateOx must not match in LVS | #13 | test_drv_hv_thick_oxide | |
| fault-chain-phase | fault | one chain stage on the wrong phase: the system's pattern check fails | #7 | test_chain8_system | |
| fault-liberty | fault | a Liberty arc halved (one delay, a whole arc, a setup): regeneration and arc re-simulation fail | #6, #15 | test_cmos_liberty_by_simulation, test_cmos_lib_views | |
| fault-lef-pin | fault | a LEF pin moved off its GDS shape (CMOS and adiabatic cells): the LEF-vs-GDS check fails | #6, #15 | test_lef_vs_gds_all_cells | planted-each-side |
| fault-orfs | fault | USE CLOCK on the clock cells' pins loses them; a phase Via2 on the wrong track and a PDN via on a cell pin fail LVS | #11 | test_orfs_cmos_gate, test_orfs_adb_chain32, test_lef_read_by_openroad | |
| fault-pdngen | fault | pdngen with the AdbSite rows left in, and a cell moved by one row: the rail check fails | #2 | test_openroad_places_adiabatic | |
| fault-chip | fault | two pads swapped: LVS must fail; the seal ring left out: DRC (or the named check) must fail | #12 | test_chip_pads_seal_faults | chip-signoff |
| fault-tables | fault | lib/char energy and delay halved: the regeneration and the independent re-simulation fail | #15 | test_char_reproduces_table, test_adiabatic_resim | |
| fault-drc-subrun | fault | run_drc.py's maximal sub-run killed: the DRC driver fails instead of saying 0 | #15 | test_kit_drc_driver | |
| fault-verilog | fault | a Verilog model with a wrong function fails the extracted function check; a NaN or missing table entry is refused | #15 | test_extraction_and_function, test_verilog_models | |
| fault-cmos-abut | fault | overlapping CMOS row cells and an altered kit cell fail the CMOS abutment array | #15 | test_cmos_abutment_array | |
| fault-convergence | fault | ngspice's default tolerances fail the convergence check | #16 | test_char_reproduces_table, test_chain_energy_convergence | |
| fault-mt-swap | fault | the MT transistor's gate and source swapped: the two-phase function test fails | #14 | | mt-swap-fault |
| fault-adder-carry | fault | the adder's carry chain cut at bit 2: LVS against the good CDL and the system check fail | #14 | test_adder_block | adder-system |
