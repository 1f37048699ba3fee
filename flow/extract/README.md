# flow/extract: parasitic extraction with Magic

    python3 flow/extract/extract.py --gds-dir build/cells --all --out build/extract [--rc] [--check]
    python3 flow/extract/extract.py --gds-dir build/cells --cells pfal_buf_x1,pfal_mux2_x1 --out build/extract
    python3 flow/extract/sanity.py [--rc]          # ngspice run of the extracted pfal_buf_x1

Extractor: Magic 8.3.629 with the kit's `libs.tech/magic/ihp-sg13g2.magicrc`, batch
(`magic -dnull -noconsole -rcfile <magicrc> extract.tcl`), one Magic process per cell, cells in
parallel (`-j`, default nproc), one progress line per cell with its time. Outputs go to `--out`
(build/ only, never committed):

| file | what |
|---|---|
| `<cell>.spice` | C only: `extract all; ext2spice lvs; ext2spice hierarchy off; ext2spice subcircuit top on; ext2spice cthresh 0` |
| `<cell>.rc.spice` | with `--rc`: R from `ext2sim; extresist tolerance 10; extresist all; ext2spice extresist on`, C as below |
| `<cell>.ports.json` | port order as written, which port is the well, the substrate, each phase track; the ties a testbench must make |
| `work/<cell>/` | Magic's own .ext/.res.ext/.spice, the Tcl script, magic.log, the netgen run |

The first line of every netlist names the extractor, its version, the magicrc and the options;
the second says what this script changed.

## Devices as Magic writes them for this kit

`X0 Y_N A_N PC VSUB sg13_lv_nmos ad=0.2289p pd=1.93u as=0.2289p ps=1.93u w=0.42u l=0.13u`:
subcircuit calls with W, L and the junction areas/perimeters, in SI units (the magicrc sets
`ext2spice scale off`). ngspice 45 with the kit's `.spiceinit` and `.lib cornerMOSlv.lib mos_tt`
reads them without a warning (C and R+C netlists of all cells were loaded). Note: the kit's model
subcircuit has `pre_layout=1` by default (it adds an estimate of the gate fringe/overlap
capacitance of a layout); Magic does not write `pre_layout=0`, so the extracted netlists run with
that estimate on top of the extracted capacitance. On the sanity bench pre_layout=0 lowers the PC
energy of pfal_buf_x1 by 7.5 % (0.0590 -> 0.0546 fJ per cycle). The netlists are left as Magic writes
them; the characterisation has to decide this and state it.

## Kit resistors and MIM capacitors (rhigh, cap_cmim)

The kit's extract section writes them as subcircuit calls too (`device rsubcircuit rhigh xres *poly
... w=w l=l`, `device csubcircuit cap_cmim *mimcap m5 w=w l=l`):

    X1 RA RB VSS rhigh l=50.74u w=0.5u        ends, then the substrate (the body's well/substrate node)
    X0 CTOP CBOT cap_cmim l=2.53u w=2.53u     top plate (mimcap: MIM under Vmim, TopMetal1 side) = PLUS, then Metal5

in SI units with `u`, which the kit's `rhigh 1 2 bn` and `cap_cmim PLUS MINUS` subcircuits take as they are
(no `m` on cap_cmim). L of rhigh is Magic's (perimeter of the xres region - its two end edges) / 2: it is
the drawn PolyRes length only where PolyRes is exactly as wide as the poly (a test GDS with PolyRes 0.2 um
wider on each side gave l=51.14u for 50.74 um). Magic gives each resistor's body (xres) its own node,
joined to nothing but capacitors: left so, a simulation has a floating node, and classify() would export it
as an NC_ port. The script folds it (fold_res_bodies, the body named in the .ext `device rsubckt` record):
its capacitance to the substrate is dropped, because the kit's rhigh model (r3_cmc) carries its body's own
capacitance to bn (4.93 fF for 0.5 x 50.74 um at typ, measured; Magic gave 6.74 fF for the same body), and
its other capacitances are split in halves onto the two ends. The netlist's second line says how much was
folded. Tested on a GDS drawn only as a test input (one rhigh, one cap_cmim, a tap): --check passes C and
R+C, and a CDL with another L, another W, the plates swapped or the substrate pin on another net fails
(own matcher and netgen); the resistor's ends may swap (netgen's setup permutes them too).

--check compares them like MOS devices: model, W, L (um; a bare number from Magic read as um, or metres if
below 1e-3), the resistor's two ends either way round and its substrate pin, the capacitor's plates in
their order. Series fingers (pcg_x2_hv, pcg_q4_hv: MNkA/MNkB through an internal node) are separate
devices on both sides and match one by one; only parallel fingers are merged (combine_parallel).

## Tapless cells: extracted alone, bulks as ports

A cell alone has no ties. Magic names the NMOS bulk after the substrate node of the kit's extract
section (`substrate ... $SUB`: `sub!` in the .ext, `sub` in the SPICE) and the NWell island
`w_<x>_<y>#`; neither is in the .SUBCKT port list (they would be floating local nodes). The
script renames them and appends them to the port list:

- `VNW`: the NWell island (PMOS bulks). Tie to VDD, as adb_tap does.
- `VSUB`: the substrate (NMOS bulks). Tie to VSS, as adb_tap does.
- `PCT0..PCT3`: the four Metal3 phase tracks (docs/template.md: y = 2.94, 3.36, 4.20, 4.62 um).
  They carry no device, so Magic gives them generated names (`m3_0_568#` ...) and writes their
  coupling to Y, Y_N, PC, the well and each other (0.8 fF between neighbouring tracks). Left
  internal they would be capacitor-only nodes; as ports a testbench drives them with the phase
  clocks (or ties them to VSS) and the coupling from the other phases onto the outputs is
  simulated. Any other device-less net would be exported as `NC_<name>` and reported (none is).

Ports are never assumed in an order: Magic's order (`VSS VDD A A_N Y_N PC Y` for pfal_buf_x1) is
kept, the extra ports follow, and `<cell>.ports.json` lists them. Every CDL port is in the list
(checked by `--check`). If a bulk is already a labelled net (adb_tap: substrate is VSS, well is
VDD) no extra port is added and the sidecar says so.

Element order: Magic writes the same capacitors in a different order from run to run (its hash
tables), and ngspice's figures follow the netlist's order in their last printed digit (seen:
pfal_maj3_x1 slow 10 MHz 3.228 against 3.229 fJ at reltol 1e-4), so a table could not be
reproduced field for field. `<cell>.spice` is therefore written in a canonical order (devices in
Magic's order, which does not change; capacitors and resistors with their nodes sorted, sorted and
renumbered C0.., R0..): two extractions of the same GDS give the same bytes. The R+C netlist's
spread substrate caps still differ between runs in their sixth digit (extresist's own node caps
vary); it is not used for the tables.

Why not extract inside the tap context (build/signoff/tap_<cell>.gds)? That netlist would be a
three-cell row: it would carry the taps' own capacitance, force the well onto VDD inside the
subcircuit (a characterisation bench could no longer see or measure the well current separately
from VDD's other loads), and it is hierarchical, where Magic's `ext2spice hierarchy on` moves
substrate capacitance between nets and extresist is not reliable (magic issues #557, #184). The
cell alone is what a placer puts in a row; the row ties the well and substrate through adb_tap,
and the testbench does the same with two names.

## Capacitance in the R+C netlist (a Magic defect, worked around)

Magic 8.3.629's extresist is wrong about capacitance (magic issue #550, seen here): it moves
every coupling cap of a net onto the net's resistor nodes as capacitance to the substrate, while
ext2spice still writes the coupling caps, so couplings are counted twice (Y of pfal_buf_x1:
1.77 fF in the C-only netlist, 3.0 fF in Magic's R+C netlist). For a net it replaces whole (the
NWell: `killnode`), the couplings disappear and only the grounded copy stays, and the
port name vanishes from the netlist (the VNW port would have dangled). It also emits negative
node caps (issue #537). So the R+C netlist takes **R elements and device terminals from
extresist and every capacitance from the C-only extraction of the same run**: a net's substrate
cap is spread over its resistor nodes in proportion to the (non-negative) caps extresist gave
them, its coupling caps sit on the net's port node, and a killed net's name goes back to its
largest resistor node. The script checks that each net's total capacitance is the same in both
netlists and stops otherwise.

Does R matter? Hardly for these cells: no resistor segment exceeds 28 ohm (poly gate
feeds and contacts) against kilo-ohm channels. On the sanity bench the R+C netlist gives the same voltages to
0.1 mV and 0.2 % more PC energy (0.0591 vs 0.0590 fJ per cycle at 1 MHz). It is there for the
higher frequencies and the bigger cells; C-only is the default.

Also known, not affecting these outputs: `ext2spice hierarchy on` (set by `ext2spice lvs`) can
move substrate capacitance between nets (issue #557, item 2): the script turns it off again
(identical numbers for these flat cells, checked). The sidewall-capacitance halving of issue #557
item 1 is a regression of 8.3.679; this machine has 8.3.629. Magic and klayout-pex 2.5D differ by
up to 1.4x in sidewall capacitance (kit notes): every figure must name its extractor.

## Magic messages seen on every logic cell

- `Label "VSS" attached to more than one unconnected node`: the two VSS rails (y = 0 and 7.56) are
  not joined inside a cell; ext2spice merges them by name, which is how the row connects them.
- with `--rc`: `Missing terminal connection of device ... on net VSS`: extresist does not
  resolve the two-part VSS net, so VSS gets no resistor network (the 0.44 um rail; negligible).

These are recorded in `<cell>.ports.json` (`magic_warnings`).

## --check

For each cell with a CDL (`cdl/<cell>.cdl`, hand-written), against the extracted netlist (and the
R+C one with R networks collapsed):

1. every CDL port is an extracted port;
2. own matcher: same device count, same (model, W x m, L) multiset, and a consistent one-to-one
   mapping of devices and internal nets with the ports fixed by name (source/drain may swap),
   with VNW taken as VDD and VSUB as VSS (the ties);
3. netgen LVS (`netgen -batch lvs` with the kit's `libs.tech/netgen/ihp-sg13g2_setup.tcl`),
   the CDL's `M` lines written as subcircuit calls as Magic writes them (netgen does not match
   an `M` device with an `X` call). Pass only on "Circuits match uniquely" without property errors
   (netgen says "match uniquely" even with W errors).

Exit 1 on any difference. Results on this machine (16 cells): every cell passes, C and R+C.
The planted fault (`etchphase cell pfal_buf_x1 --out build/x_damaged --damage
tests/cases/buf_pmos_drain_contacts_removed.toml`) fails both:
`no consistent match for X4 (sg13_lv_pmos d=a_352_392# g=Y_N s=PC b=VDD)` (MP2's drain is a
separate node) and netgen `Netlists do not match`; exit 1.

## Times (8 cores, Magic 8.3.629)

About 0.35 s of each Magic run is start-up (tech load); a cell takes 0.4-0.5 s C-only or R+C.
16 cells: 7.1 s one at a time, 1.0-2.4 s on 8 cores (depends on the machine's load), --check adds
< 0.1 s a cell. ngspice sanity run: 0.7 s.
