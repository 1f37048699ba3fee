# The 4-bit pipelined ECRL ripple-carry adder (issue 14)

State on 2026-12-16: the adder's description, netlist views and system bench exist; the block is
**not placed, routed or kit-signed-off**, and the system figures below are marked where a run did
not finish. Everything missing is the issue-14 row of reports/unmet.csv.

## The adder (src/adder.rs, `etchphase chain --adder 4 --family ecrl`)

Bit-level pipelined ripple-carry adder, one stage per bit, stage j on power-clock phase j mod 4:

| stage (phase) | bit's adder | buffered through |
|---|---|---|
| 0 (PC0) | bit 0: ecrl_and2_x1 (carry), ecrl_xor2_x1 (sum); the carry-in is 0 | a1..a3, b1..b3 |
| 1 (PC1) | bit 1: ecrl_maj3_x1 (carry), ecrl_xor3_x1 (sum) | a2, a3, b2, b3, s0 |
| 2 (PC2) | bit 2: maj3, xor3 | a3, b3, s0, s1 |
| 3 (PC3) | bit 3: maj3 (COUT), xor3 | s0, s1, s2 |

Operands enter through 8 if_sync on PC3 (the phase before stage 0), the four sums and the carry
leave through 5 if_sense enabled by PC0 (during stage 3's hold). One addition enters every
power-clock period; the result leaves one period later. 39 instances: 8 if_sync, 18 ecrl_buf_x1,
1 and2, 1 xor2, 3 maj3, 3 xor3, 5 if_sense. `--family pfal` gives the same adder from the PFAL
cells (pfal_maj3_x1, pfal_xor3_x1). The CDL and Verilog are written from the description, never
from a layout.

Why maj3 + xor3 and not a full-adder cell: the two cells are the carry and the sum as separate
dual-rail outputs, each with its own pull-down network of at most three series devices, which the
family generator already draws (series chains of three); one full-adder cell would need two
output pairs on one power clock in one cell, which the template's latch (one output pair per
cell) does not have.

Planted fault: `--fault-carry-cut 2` leaves the carry into bit 2 unconnected (bit 2's maj3 and
xor3 read c2_cut, which nothing drives).

## Placement, routing, kit sign-off: not done

src/chain.rs places and pre-wires a chain of `pfal_buf_x1` stages only: its `describe()` is private
and `build()` assumes one cell (`pfal_buf_x1`) of one width for every stage, the stage's phase
from its index (k mod 4), a PC spine position taken from pfal_buf_x1, and the block's ports
DIN/DOUT. The issue-13 engineer is editing src/chain.rs and flow/chain/, so the adder does not copy
it; the hook it needs there:

- `pub fn build_from(lib, rules, design: &Design, progress) -> Result<ChainOut>` where `Design`
  holds the block name, the adiabatic instances in placement order with their cell, pin nets and
  phase, the CMOS instances (if_sync, if_sense, and optionally the generator's drivers, clamps,
  pcg_ref, pcg_start) and the block's signal ports with their directions;
- in it: per-instance cell widths in the row packing (`row_width` and the tap stretch), the Via2
  drop on each instance's own PC spine (`pin_rects(cell, "PC")` of its cell) onto its own phase's
  track, `cmos_cells` as "every instance not in an adiabatic family", and the block pins from the
  design instead of DIN/DOUT;
- `build(spec)` becomes `build_from(describe(spec))`, so the shift register keeps its layout.

With that, flow/adder would call `chain::build_from(adder::describe(...))` and reuse
flow/chain/run.py's route, merge, LEF and kit DRC/LVS steps (run.py would need a `--design` or
`--cmd` option to call `etchphase chain --adder` instead of `--stages`).

## System simulation (flow/adder/system.py)

The adder's CDL from the tool, each instance replaced by its cell's Magic extraction (C only,
build/extract), every cell's phase tracks on the clocks, wells on VDD. **Clocks: ideal four-phase
trapezoids** (each quarter of the period a ramp or a plateau; the generator is not in the run, and
the energy figure is what the ideal sources deliver net of what comes back). Operand stream: 16
pseudo-random pairs (fixed seed) with 15 + 1 (full ripple), 0 + 0 and 15 + 15 in it, one addition
per period at 10 MHz, typ. Every sum bit and the carry-out of every addition is checked against the
integer sum one period after it entered.

The CMOS reference: the kit has no full-adder cell in sg13g2_stdcell (no fa_1); each full adder is
two sg13g2_xor2_1 (sum) and one sg13g2_mux2_1 (carry = (A ^ B) ? C : A), bit 0 an xor2_1 and an
and2_1, with sg13g2_dfrbp_1 registers at the same pipeline depth (operand rank of 8, then 8, 7, 6, 5
registers after stages 0..3: 34 registers), ideal 10 MHz clock whose source energy is counted, kit
schematic netlists. Same operand stream and the same check.

Converged options: conv (reltol 1e-4, maximum step T/250) and half (reltol 5e-5, step T/500);
a figure counts as converged when half moves it by less than 1 %.

## Results: none yet

No system run finished by the deadline. The machine ran at a load of 100-170 on 8 cores through
the afternoon (other engineers' simulations); each of these ngspice runs got 2-6 % of a core: the
first adiabatic run (conv, 16 additions, 1.9 us) had 4 min of CPU after 95 min of wall time and
was stopped when its netlist was found wrong (the adder's internal carry-out net `cout` and the
port `COUT` are one node to SPICE and to the kit's LVS, which read names without case: fixed in
src/adder.rs, the carry-out is now `c4`, and a unit test rejects nets that differ in case only).
The CMOS runs (conv, half) had about 4 min of CPU each when this report was written and had not
finished. So: no energy per addition, no CMOS comparison, no convergence check, and the planted
carry cut has not been run. `make adder-system` runs all five (adiabatic conv and half, the cut at
bit 2 which must fail, CMOS conv and half); on an idle machine a run of this size (39 cells,
about 430 transistors, 19 periods at T/250) should take minutes, not hours, but that is not
measured either.

A CI test (the system check on 12 additions and the carry cut, cells extracted afresh in its work
folder) was written but is not committed: it never ran to the end, so it is not known to pass on
the good adder or to fail on the cut one.
