# etchphase_sg13g2 in OpenROAD-flow-scripts: the example designs

Written by `flow/orfs/run.py` (`make orfs-examples`); ORFS at $FLOW_HOME, NUM_CORES=8, kit DRC (run_drc.py, all rules, --no_density) and LVS (run_lvs.py) through flow/signoff/kit.py. How the library enters the flow: docs/orfs.md.

## adb_chain32 (pass)

- ORFS total 140.7 s; detailed route violations 0; kit DRC 0 violation(s) in 97.7 s ; kit LVS match in 7.8 s
- STA (ORFS 6_report, typ, extracted): 4 clocks, worst setup slack 2.47754 ns, worst hold slack 2.51143 ns, setup/hold violations 0/0, clock-gate cells None; check_setup (unconstrained endpoints, unclocked, loops): nothing reported
- adiabatic STA (flow/orfs/run.py on 6_final with 6_final.spef, typ; propagated clocks as ORFS signs off, against the ideal clocks of constraint.sdc): 32 adiabatic instances, each clocked by its own phase and timed from its outputs; worst setup slack 2.478 ns, worst hold slack 2.511 ns; no problem
- library cells removed by any step: none
- `ETCHPHASE protect: 32 adiabatic instances, 70 nets dont_touch, 0 instances without an output kept, 4 phase nets special`
- `ETCHPHASE band: 4 AdbSite rows (32 adiabatic instances, 929.0 um2), 6 AdbSite rows removed, 8 CoreSite rows under the band removed, 16 adb_tap placed`
- `ETCHPHASE pdn: 4 AdbSite rows set aside, 8 CoreSite rows in the band for pdngen`
- `ETCHPHASE pdn: AdbSite rows back, 55 PDN vias inside the band removed`
- `ETCHPHASE phases: 4 phase nets special, 4 band rows x 4 tracks, 32 PC Via2 drops, 2 pins on phase nets by stub`

| step | s |
|---|---|
| 1_1_yosys_canonicalize | 0.4 |
| 1_2_yosys | 0.4 |
| 1_synth | 0.5 |
| 2_1_floorplan | 0.9 |
| 2_2_floorplan_macro | 0.7 |
| 2_3_floorplan_tapcell | 0.4 |
| 2_4_floorplan_pdn | 0.6 |
| 3_1_place_gp_skip_io | 0.8 |
| 3_2_place_iop | 3.6 |
| 3_3_place_gp | 3.6 |
| 3_4_place_resized | 4.0 |
| 3_5_place_dp | 3.3 |
| 4_1_cts | 6.6 |
| 5_1_grt | 12.0 |
| 5_2_route | 20.3 |
| 5_3_fillcell | 0.4 |
| 6_1_fill | 0.5 |
| 6_1_merge | 2.4 |
| 6_report | 3.1 |

A stage in the middle of the chain (report_checks, propagated clocks, setup then hold):

```
Startpoint: st[24].genblk1.s (rising edge-triggered flip-flop clocked by pc0)
Endpoint: st[25].genblk1.genblk1.s
          (rising edge-triggered flip-flop clocked by pc1)
Path Group: pc1
Path Type: max

   Slew   Delay    Time   Description
----------------------------------------------------------------
           2.50    2.50   clock pc0 (rise edge)
          10.00   12.50   clock source latency
  15.00    0.00   12.50 ^ pc0 (in)
  20.00  -10.00    2.50 ^ st[24].genblk1.s/PC (pfal_buf_x1)
  19.84   20.02   22.52 ^ st[24].genblk1.s/Y (pfal_buf_x1)
  19.84    0.00   22.52 ^ st[25].genblk1.genblk1.s/A (pfal_buf_x1)
                  22.52   data arrival time

          27.50   27.50   clock pc1 (rise edge)
          10.00   37.50   clock source latency
  15.00    0.00   37.50 ^ pc1 (in)
  20.00  -10.00   27.50 ^ st[25].genblk1.genblk1.s/PC (pfal_buf_x1)
           0.00   27.50   clock reconvergence pessimism
          -2.50   25.00   library setup time
                  25.00   data required time
----------------------------------------------------------------
                  25.00   data required time
                 -22.52   data arrival time
----------------------------------------------------------------
                   2.48   slack (MET)


Startpoint: st[24].genblk1.s (falling edge-triggered flip-flop clocked by pc0)
Endpoint: st[25].genblk1.genblk1.s
          (rising edge-triggered flip-flop clocked by pc1)
Path Group: pc1
Path Type: min

   Slew   Delay    Time   Description
----------------------------------------------------------------
          52.50   52.50   clock pc0 (fall edge)
          10.00   62.50   clock source latency
  15.00    0.00   62.50 v pc0 (in)
  20.00  -10.00   52.50 v st[24].genblk1.s/PC (pfal_buf_x1)
  20.18    0.01   52.51 v st[24].genblk1.s/Y_N (pfal_buf_x1)
  20.18    0.00   52.51 v st[25].genblk1.genblk1.s/A_N (pfal_buf_x1)
                  52.51   data arrival time

          27.50   27.50   clock pc1 (rise edge)
          10.00   37.50   clock source latency
  15.00    0.00   37.50 ^ pc1 (in)
  20.00  -10.00   27.50 ^ st[25].genblk1.genblk1.s/PC (pfal_buf_x1)
           0.00   27.50   clock reconvergence pessimism
          22.50   50.00   library hold time
                  50.00   data required time
----------------------------------------------------------------
                  50.00   data required time
                 -52.51   data arrival time
----------------------------------------------------------------
                   2.51   slack (MET)
```

| master | RTL | 6_final |
|---|---|---|
| adb_fill_1 | 0 | 10 |
| adb_fill_2 | 0 | 5 |
| adb_fill_4 | 0 | 91 |
| adb_tap | 0 | 16 |
| if_sense | 1 | 1 |
| if_sync | 1 | 1 |
| pfal_buf_x1 | 32 | 32 |
| sg13g2_buf_1 | 0 | 2 |
| sg13g2_dlygate4sd3_1 | 0 | 8 |
| sg13g2_fill_1 | 0 | 8 |
| sg13g2_fill_2 | 0 | 940 |

## cmos_gate (pass)

- ORFS total 287.7 s; detailed route violations 0; kit DRC 0 violation(s) in 112.3 s ; kit LVS match in 7.7 s
- STA (ORFS 6_report, typ, extracted): 3 clocks, worst setup slack 6.62599 ns, worst hold slack 0.321972 ns, setup/hold violations 0/0, clock-gate cells 1; check_setup (unconstrained endpoints, unclocked, loops): nothing reported
- library cells removed by any step: none
- `ETCHPHASE protect: 0 adiabatic instances, 0 nets dont_touch, 2 instances without an output kept, 0 phase nets special`
- `ETCHPHASE band: 0 AdbSite rows (0 adiabatic instances, 0.0 um2), 8 AdbSite rows removed, 0 CoreSite rows under the band removed, 0 adb_tap placed`
- `ETCHPHASE pdn: 0 AdbSite rows set aside, 0 CoreSite rows in the band for pdngen`
- `ETCHPHASE pdn: AdbSite rows back, 0 PDN vias inside the band removed`
- `ETCHPHASE phases: no adiabatic instance and no phase net: nothing to do`

| step | s |
|---|---|
| 1_1_yosys_canonicalize | 1.0 |
| 1_2_yosys | 1.4 |
| 1_synth | 1.9 |
| 2_1_floorplan | 1.1 |
| 2_2_floorplan_macro | 1.5 |
| 2_3_floorplan_tapcell | 1.2 |
| 2_4_floorplan_pdn | 1.3 |
| 3_1_place_gp_skip_io | 1.2 |
| 3_2_place_iop | 1.2 |
| 3_3_place_gp | 2.4 |
| 3_4_place_resized | 1.3 |
| 3_5_place_dp | 1.4 |
| 4_1_cts | 13.9 |
| 5_1_grt | 96.2 |
| 5_2_route | 70.6 |
| 5_3_fillcell | 0.7 |
| 6_1_fill | 0.5 |
| 6_1_merge | 2.3 |
| 6_report | 2.7 |

| master | RTL | 6_final |
|---|---|---|
| cmos_clkmux2 | 1 | 1 |
| cmos_icg | 1 | 1 |
| if_sense | 1 | 1 |
| if_sync | 1 | 1 |
| pcg_clamp_gs | 1 | 1 |
| pcg_clamp_ref | 1 | 1 |
| pcg_drv | 1 | 1 |
| sg13g2_a21oi_1 | 0 | 3 |
| sg13g2_a221oi_1 | 0 | 3 |
| sg13g2_a22oi_1 | 0 | 2 |
| sg13g2_and2_1 | 0 | 1 |
| sg13g2_buf_1 | 0 | 28 |
| sg13g2_buf_2 | 0 | 8 |
| sg13g2_dfrbpq_1 | 0 | 9 |
| sg13g2_fill_1 | 0 | 29 |
| sg13g2_fill_2 | 0 | 541 |
| sg13g2_inv_1 | 0 | 3 |
| sg13g2_nand2_1 | 0 | 10 |
| sg13g2_nand3_1 | 0 | 1 |
| sg13g2_nor2_1 | 0 | 7 |
| sg13g2_nor3_1 | 0 | 2 |
| sg13g2_o21ai_1 | 0 | 7 |
| sg13g2_or2_1 | 0 | 1 |
| sg13g2_or2_2 | 0 | 1 |
| sg13g2_xnor2_1 | 0 | 9 |
| sg13g2_xor2_1 | 0 | 6 |

## Planted faults

- pdn_via_on_pin (adb_chain32, lvs_mismatch): caught: VDD via on st\[18\].genblk1.genblk1.genblk1.s Y at (26880, 34020); LVS mismatch
- phase_wrong_track (adb_chain32, lvs_mismatch): caught: st\[14\].genblk1.genblk1.genblk1.s PC Via2 on track 3, its phase is 2; LVS mismatch
- sparse_taps (adb_chain32, drc_latchup): caught: 8 adb_tap removed from 4 band rows; kit DRC {'NW.b1': 8, 'LU.b': 1, 'LU.a': 19}
- sta_phase_slew (adb_chain32, sta_adiabatic): caught: 8 SDC line(s) set_input_transition/set_clock_latency removed; 125 problem(s), first: st[0].genblk1.s: setup 24.984314 with propagated clocks, 2.484619 ideal
- use_clock_lef (cmos_gate, cells_removed): caught: removed {'cmos_clkmux2': [1, 0], 'cmos_icg': [1, 0]}
