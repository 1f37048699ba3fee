# The double-height adiabatic template

All adiabatic cells (PFAL, ECRL, 2N-2N2P) and their physical cells (tap, fill, decap) share one
frame, drawn by `src/template.rs`. The drawing below is rendered from the generated
`pfal_buf_x1` by `make docs` (flow/klayout/render_template.py, the kit's layer colours).

![pfal_buf_x1 in the template](template.png)

## Frame (all cells, full width, so abutment continues everything)

| what | layer | where (um, from the cell origin) | why |
|---|---|---|---|
| outline | prBoundary 189/4 | 0 .. W x 0 .. 7.56 | two sg13g2_stdcell rows (3.78) |
| site | `AdbSite` 0.48 x 7.56, CLASS CORE, SYMMETRY Y | W = n x 0.48 | placed with `initialize_floorplan -additional_sites AdbSite` beside CoreSite rows |
| VSS rails | Metal1 | y = 0 and y = 7.56, 0.44 wide, centred | the kit's rail width and position: our rows join a kit row rail to rail, VSS to VSS |
| VDD rail | Metal1 | y = 3.78, 0.44 wide | well bias only (PMOS bulks); no cell draws current from it |
| NWell band | NWell | y = 1.65 .. 4.26 | one well around the VDD rail: the latch PMOS below the rail, the VDD tie under it (NW.e); the upper half is left to NMOS |
| phase tracks PC0..PC3 | Metal3, 0.20 wide (M3.a) | y = 2.94, 3.36, 4.20, 4.62 (tracks 7, 8, 10, 11 of the 0.42 um Metal3 grid) | power clocks never run on the shared rails |

Zones inside the frame:

- lower half, the latch (see docs/cells.md):
  - NMOS zone: N+ Activ from y = 0.48. Ties under a VSS rail (ours, and the kit's from a
    neighbouring sg13g2_stdcell row sharing the rail) reach 0.15 past the rail's centre line in
    Activ and 0.18 in pSD; an NMOS gate keeps pSD.j (0.30) from that pSD and its end cap (Gat.c,
    0.18) keeps Gat.d from that Activ: 0.18 + 0.30 = 0.48. The same holds at the top rail.
  - gate-contact zone: poly contacts and the two Metal1 lines of the cross-coupling.
  - PMOS zone: from y = 1.96 (NWell edge + NW.c); pSD band over it (pSD.i beyond the gates), drawn
    over the full cell width so neighbouring cells' implants merge.
- upper half, from y = 4.57 (NWell edge + NW.d) to 7.08: the evaluation NMOS networks.
- Metal2 between the halves: the Y_N, PC and Y spines (pins), crossing the phase tracks.

Every spacing inside a cell is computed from the kit's rule values at run time
(`rule_decks/sg13g2_tech_default.json`, see `etchphase rules`); the numbers above are the
template's own choices.

## Power-clock connection: one pin, the via placed at assembly

Each logic cell has one power-clock pin `PC`: a vertical Metal2 strap on a 0.48 um grid column
that crosses all four phase tracks (in pfal_buf_x1 it runs from y = 2.315 up to the evaluation network's PC bar, at x = 1.44).
The cell draws no Via2 on it. The assembly (the chain, issue 7) places one Via2 where the strap
crosses the track of the stage's phase.

Why not four phase variants per cell: the phase is a property of where a cell sits in a pipeline,
like its row orientation, not of the cell. Variants would quadruple every view (GDS, LEF, Liberty,
characterisation, Verilog) for the same circuit, and a designer would have to re-pick cells when
re-timing a pipeline. The cost of the single pin is small and explicit: the tracks are LEF OBS
on Metal3 (the router keeps off them), and the assembly must drop the vias (by construction, then
checked by LVS of the block).

The four track heights are symmetric about the middle rail (7 + 11 = 8 + 10 = 18 tracks), so a
cell flipped about X (MX) has its tracks at the same heights, with PC0 <-> PC3 and PC1 <-> PC2
exchanged; the assembly names phase nets by absolute height, so flipped rows need nothing special.

## In OpenROAD-flow-scripts: the phases on their tracks (lib/orfs/phases.tcl)

The same single-pin scheme, done by a Tcl hook instead of by construction. In ORFS
(`include lib/etchphase.mk`, docs/orfs.md) the double-height cells sit in a band of AdbSite rows
at the bottom of the core, and `PRE_GLOBAL_ROUTE_TCL` (after CTS, the last step that moves cells)
runs `etchphase::phases`:

- every band row gets its four tracks as Metal3 special wires from its left to its right end, at
  2.94, 3.36, 4.20 and 4.62 um above the row's bottom (phase k on track k, ETCHPHASE_PHASES gives the
  order); the cells and the adb_fill_* fillers draw the same tracks, so the track is whole before the
  filler step too, and the router sees it;
- four Metal4 spines (0.40 wide, 0.96 pitch, from 1.2 um inside the core's left edge) run from the
  die's top edge down to the band, with a Via3 onto their own track in every band row; each phase's
  top-level pin is moved onto its spine at the die edge (Metal4);
- every adiabatic instance gets one Via2 where its PC strap crosses its phase's track;
- every other pin on a phase net (if_sync PC, if_sense EN) gets a Via2 (on a Metal1 pin a Via1 under
  it, with a 0.2 x 0.72 Metal2 pad) and a Metal3 stub to its phase's spine, at a height 0.7 um or more
  from the cell's rails (clear of the PDN's via stacks) and clear of the other stubs;
- the phase nets are special (the global and detailed routers and CTS leave them alone: CTS-0116),
  and every instance on them is LOCKED.

So a phase never runs as a routed signal wire nor on a shared rail, and LEF `USE POWER` on PC
(which stops the detailed router when the net is a signal: DRT-0307) is right. The kit's LVS of the
routed block checks every drop: a Via2 on the next phase's track fails it (planted fault,
tests/cases/orfs/phase_wrong_track.toml). Measured on examples/orfs/adb_chain32: 4 band rows, 32
Via2 drops, 2 stubs, 0 detailed-route violations, kit DRC 0 and LVS match (reports/orfs.md).

## Pins and abutment

- Signal pins are Metal2 rectangles centred on x = k x 0.48 (the kit tech LEF's Metal2 pitch, offset
  0), strictly inside the cell; VSS and VDD are the Metal1 rails (LEF SHAPE ABUTMENT).
- Internal Metal1 is LEF OBS; nothing but the rails, wells, implant bands and phase tracks touches
  the left and right cell edges, so that any two cells abut in R0/MY and rows flip about X (MX).
  The abutment array (`etchphase array --all --abut 4x3`) checks it: every cell in a 4 x 3 block of
  itself, rows alternately flipped, and rows holding all 225 ordered left-right pairs of the 15
  non-tap cells; kit DRC 0 (reports/signoff.md).
- Logic cells are tapless. `adb_tap` (2 sites) ties the substrate under both VSS rails (P+ in pSD,
  drawn as the kit draws its rail ties: Activ over the whole width centred on the rail, a contact
  on every site centre, so facing ties of a kit row coincide with ours) and the NWell under the VDD
  rail (N+, NW.e inside the band). Rules LU.a
  and LU.b allow at most 20 um from any diffusion to a tie, so a row needs an adb_tap at least every
  ~38 um (about 79 sites) and at both ends within 20 um.

## Placement by OpenROAD beside kit rows (flow/openroad/place_mix.tcl, `make place-mix`)

`initialize_floorplan -site CoreSite -additional_sites AdbSite` makes AdbSite rows that start on
the CoreSite rows whose bottom rail is VSS (R0 and MX alternately; a VSS-VDD-VSS cell is the same
either way up). flow/openroad/place_mix.v puts every double-height cell among kit cells;
global_placement and detailed_placement place them and check_placement is clean. pdngen's Metal1
followpins are laid with the AdbSite rows set aside and put back after (kit-notes.md: with them in,
pdngen puts VDD where VSS must be), and a rail check compares every cell's horizontal VDD/VSS pin
shape with the net of the followpin under it. Measured: 22 instances on 12 CoreSite + 6 AdbSite
rows, 62 rail pins, 0 on the wrong net, 0.5 s. With the rows left in for pdngen (the trap) 19 pins
are on the wrong net; with one PFAL cell moved up by one CoreSite row after placement, 3: both
are planted faults in `make test`. The chain and the adder (src/block.rs) place by construction on the same
rows and lay their rails themselves; this check is what a user's own OpenROAD flow can follow.

## Sign-off of a tapless cell

A tapless cell alone has floating well and substrate, so the kit's LVS sees its PMOS and NMOS bulks
on unnamed nets, and DRC raises LU.a/LU.b. Sign-off therefore checks each tapless cell between two
adb_tap cells (`etchphase signoff-set` writes these context rows, `tap_<cell>`), against a CDL that
instantiates the cells' hand-written subcircuits; a cell without devices (a filler) also gets an
adb_decap_4 beside it, so that its LVS compares something. The tool's own checker also runs on
each cell in that context. Results: reports/signoff.md.

## Two-phase cells (2Phase-PFAL, src/cells/pfal2.rs)

The two-phase sinusoidal PFAL cells (pfal2_*, the MT transistor of
../shared/refs/jain_sinusoidal-power-clock-pfal.txt, Section 3.1, lines 81-90) need two clocks per
cell: PC, the cell's own (true) clock, on the latch PMOS sources, the evaluation network and MT's
gate, and PCB, the complementary clock, on MT's source. The decision:

- **The same frame, unchanged.** Height, rails, NWell band, implant band and the four Metal3 phase
  tracks are the four-phase template's, so adb_tap, adb_fill_* and adb_decap_* are reused as they
  are, two-phase cells abut them and every other double-height cell (the abutment array of
  `etchphase signoff-set` holds them in every ordered pair), and LU spacing of the taps is the same.
- **The two clocks on their own Metal3 tracks, never on a shared rail.** A two-phase row uses the
  four tracks for two nets: CLK on PC0 and PC3 (y = 2.94 and 4.62 um, the outer pair), CLKBAR on PC1
  and PC2 (3.36 and 4.20 um, the inner pair). The pairs are symmetric about the middle rail, so a
  row flipped about X (MX) finds each clock at the same heights: flipped rows need nothing special,
  even more simply than with four phases.
- **Two straps, vias at assembly.** Like PC, the cell's PCB pin is a vertical Metal2 strap that
  crosses all four tracks (one grid column right of the Y spine); the cell draws no Via2. A stage on
  CLK gets its PC Via2 on a CLK track and its PCB Via2 on a CLKBAR track; the next stage, on CLKBAR,
  the other way round. Alternating the clocks is therefore the assembly's choice, as the phase is
  for four-phase cells, and one cell serves both clocks.
- **What MT costs in the frame.** MT sits in the NMOS zone right of the latch (its Activ at Act.b
  from the latch's; W = 0.74 um, the widest one-finger device below the NWell band with NW.d); its
  gate contact above it, in the gate-contact zone's height; VG (the latch NMOS sources, now off the
  VSS rail) joins MT's drain on Metal2 below the spines; MT's gate joins the PC spine, extended down.
  The cells are 0 to 1 site wider than the PFAL cell of the same function (pfal2_buf_x1 4.32 um
  against 3.84 um: the PCB strap's column).
- **VSS in a two-phase cell** is a bulk tie only: no device source is on it (the point of MT).
