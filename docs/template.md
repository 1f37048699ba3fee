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
| NWell band | NWell | y = 1.53 .. 6.03 | one well around the VDD rail; PMOS of both halves sit in it |
| phase tracks PC0..PC3 | Metal3, 0.20 wide (M3.a) | y = 2.94, 3.36, 4.20, 4.62 (tracks 7, 8, 10, 11 of the 0.42 um Metal3 grid) | power clocks never run on the shared rails |

Zones inside the frame (per half, mirrored in the upper half):

- NMOS zone: N+ Activ from y = 0.36 (the tap's pSD under the rail ends at 0.18; pSD.d asks 0.18 more).
- gate-contact zone: between the NMOS and PMOS zones; poly contacts, the latch's cross-coupling.
- PMOS zone: from y = 1.84 (NWell edge + NW.c), pSD band over it (pSD.i beyond the gates),
  drawn over the full cell width so neighbouring cells' implants merge.

Every spacing inside a cell is computed from the kit's rule values at run time
(`rule_decks/sg13g2_tech_default.json`, see `etchphase rules`); the numbers above are the
template's own choices.

## Power-clock connection: one pin, the via placed at assembly

Each logic cell has one power-clock pin `PC`: a vertical Metal2 strap on a 0.48 um grid column
that crosses all four phase tracks (in pfal_buf_x1 it runs from y = 2.195 to 7.095, at x = 1.44).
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

## Pins and abutment

- Signal pins are Metal2 rectangles centred on x = k x 0.48 (the kit tech LEF's Metal2 pitch, offset
  0), strictly inside the cell; VSS and VDD are the Metal1 rails (LEF SHAPE ABUTMENT).
- Internal Metal1 is LEF OBS; nothing but the rails, wells, implant bands and phase tracks touches
  the left and right cell edges, so that any two cells abut in R0/MY and rows flip about X (MX).
  (So far checked for adb_tap | pfal_buf_x1 | adb_tap; the abutment array of every pair is issue 3.)
- Logic cells are tapless. `adb_tap` (2 sites) ties the substrate under both VSS rails (P+ in pSD,
  like the kit's rail ties) and the NWell under the VDD rail (N+, NW.e inside the band). Rules LU.a
  and LU.b allow at most 20 um from any diffusion to a tie, so a row needs an adb_tap at least every
  ~38 um (about 79 sites) and at both ends within 20 um.

## Sign-off of a tapless cell

A tapless cell alone has floating well and substrate, so the kit's LVS sees its PMOS and NMOS bulks
on unnamed nets, and DRC raises LU.a/LU.b. Sign-off therefore checks each tapless cell between two
adb_tap cells (`etchphase row --cells adb_tap,<cell>,adb_tap`), against a CDL that instantiates the
cells' hand-written subcircuits. Results: reports/signoff.md.
