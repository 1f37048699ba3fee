# Block test: the CMOS interface cells placed and routed among kit cells (issue 6)

    python3 flow/block/run.py [--lvs-control] [--threads N] [--out build/block]

End to end, outputs under build/block (nothing of the routed result is committed except the
picture below): `etchphase cell` draws the four cells, plain OpenROAD (flow/block/pnr.tcl) places
and routes flow/block/cmos_block.v with the kit's LEF/Liberty and ours (lib/lef, lib/liberty),
flow/chain/merge.py (KLayout, the ORFS platform's layer map) merges the routed DEF with the kit's
sg13g2_stdcell.gds and the cells' GDS, the block CDL is written from OpenROAD's routed netlist
with the kit's sg13g2_stdcell.cdl and cdl/*.cdl subcircuits, then the kit's DRC (run_drc.py, all
rules, --no_density, --mp) and LVS (run_lvs.py, strict ports, verdict from the log).

## Design

cmos_block (hand-written gate-level Verilog, no synthesis): three slices of
clock mux (clk_a / clk_b) -> clock gate -> sg13g2_dfrbp_1 -> if_sync (phase pc_k) -> if_sense
(sense_en) -> sg13g2_dfrbp_1 on clk_a -> output, plus buffers, an inverter and xor/nand gates.

| instances | |
|---|---|
| ours | cmos_clkmux2 3, cmos_icg 3, if_sync 3, if_sense 3 |
| kit | dfrbp_1 6, buf_1 6, buf_2 1, xor2_1 3, nand2_1 1, inv_1 1 |
| fill | fill_2 223, fill_1 14 (fill cells only; kit-notes: decap beside and2 gave an M1.b) |

Floorplan 52.80 x 46.38 um die, core 48.0 x 37.8 um (10 CoreSite rows of 100 sites), 51 %
utilisation. Supplies: Metal1 rails on the rows (pdngen followpins), Metal4 straps 1.6 um every
19.2 um, the block's VDD/VSS pins on the straps. Signals routed on Metal2-Metal5 (global 1367 um,
detailed 910 um). Our cells carry their own ties, as the kit's: no tap cells.

## Results (run of 2026-12-16)

| step | result | time |
|---|---|---|
| OpenROAD place and route | 0 detailed-route violations; check_placement clean | 11.7 s |
| merge (KLayout) | 21 cells | 0.2 s |
| kit DRC, all rules, --no_density, --mp 8 | **0 violations** | 50.7 s |
| kit LVS against the block CDL | **Congratulations! Netlists match.** (18 ports, flat) | 5.2 s |
| LVS control: CDL with u_sync0/u_sync1 D nets swapped | mismatch (as it must be) | 5.6 s |
| PNG (KLayout -zz) | 85 KB | 2.8 s |
| total (`run.py --lvs-control`) | clean | 76 s |

The machine was shared with another session's 8-thread DRC (load average ~16): an earlier run
of the same flow took 31 s for place and route, 100 s for the DRC with --mp 4.

Timing (OpenROAD's STA, typ Liberty, platform RC estimate, clocks propagated through the cells as
placed, 10 ns clk_a/clk_b, 40 ns pc, 40 ns sense_en): worst setup slack 8.95 ns (recovery of
rst_n), worst hold slack 0.11 ns (if_sense EN -> Q -> dfrbp_1 D); the clock path
clk_a -> u_mux0 (0.119 ns) -> u_icg0 (0.161 ns) -> u_ff0 -> u_sync0/D meets the if_sync setup
(0.220 ns before PC) with 9.17 ns slack; pc0 -> u_sync0 -> u_sense0 -> u_out0 arrives at 0.246 ns.
The only violator report is min_capacitance on unconnected dfrbp Q_N pins (kit limit 0.001 pF).

![routed cmos_block: metals, vias, poly and diffusion](block.png)

## Limits

- The phases pc0..2 and sense_en are ordinary block inputs here; the block shows that the cells
  place, route, pass DRC/LVS and time among kit cells, not the adiabatic operation (that is the
  chain's and the power-clock generator's job).
- No clock tree: the clocks are the clock mux and gate outputs as placed (three flip-flops each).
