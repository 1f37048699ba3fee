# Single-height CMOS cells

The CMOS interface cells (issue 6) and the power-clock generator's cells (issue 4) are ordinary
static CMOS, so they live in the kit's own rows: CoreSite, 0.48 x 3.78 um, VSS rail at y = 0 and VDD
at y = 3.78, and they mix with sg13g2_stdcell cells in those rows. One generator draws them all,
`src/cells/cmos.rs`, from a short column description per cell; the schematic of each is
hand-written in `cdl/<cell>.cdl` with its sizes and the reasons for them.

Why the power-clock generator's cells are single-height CMOS too (issue 4 asks): pcg_drv is a CMOS
inverter and the clamps are a PMOS to VDD and an NMOS to VSS, all fed from the static VDD/VSS rails,
not from a phase line; they sit beside the ring's external inductors, not inside an adiabatic
pipeline, and they need both wells, which a single-height row cell has. The double-height adiabatic
template would waste its phase tracks and its VSS-VDD-VSS stack on them.

## Frame

| what | layer | where (um) | why |
|---|---|---|---|
| outline | prBoundary 189/4 | 0 .. W x 0 .. 3.78, W = n x 0.48 | the kit's CoreSite (LEF `SITE CoreSite`) |
| rails | Metal1 | y = 0 (VSS), 3.78 (VDD), 0.44 wide, centred | as the kit's rails; LEF SHAPE ABUTMENT |
| substrate tie | Activ + pSD | Activ 0 .. W x -0.15 .. 0.15, pSD +-0.18 (pSD.c1), 0.03 beyond the sides | the cells carry their own ties, like the kit's; a contact on every site centre (x = 0.24 + 0.48 k), so the facing ties of the next row coincide |
| NWell tie | Activ (N+) | 0 .. W x 3.63 .. 3.93, contacts on the site centres | |
| NWell | NWell | y = 1.80 .. 4.17, 0.24 (NW.e) beyond the sides | the same edge in every cell; a PMOS taller than 1.19 um gets a deeper well around itself only, NW.b / 2 inside the cell (pcg_drv) |
| PMOS implant | pSD | 0 .. W x 1.81 .. 3.60 | pSD.i below the lowest gate the standard well allows; pSD.d1 (0.03) clear of the NWell tie |
| NMOS row | Activ | from y = 0.48 | the tie's pSD (0.18) + pSD.j (0.30) to an NMOS gate; Gat.d from the tie to a poly end cap |
| PMOS row | Activ | up to y = 3.30 | its pSD (pSD.i beyond the gate) ends pSD.d1 below the NWell tie; Cnt.g1 to the tie's contacts |

Thick oxide (a spec with `hv`, pcg_drv_hv): one ThickGateOx (44/0) rectangle over every device,
max(TGO.a, TGO.c) = 0.34 beyond its Activ, kept TGO.e / 2 = 0.43 inside every cell edge (so two such
cells side by side, or mirrored across a shared rail, keep TGO.e between their oxide) and TGO.b from
the ties; the rows move in to y = 0.77 .. 3.01, the NWell keeps NW.c1 / NW.d1 = 0.62 from the
devices (0.41 um of NMOS and 0.59 um of PMOS under the standard well edge), pSD.i1 / pSD.j1 = 0.40;
the pSD band and the well edge stay those of every other cell; gates at least Gat.a3 = 0.45 um. The
kit's LVS and Magic both read ThickGateOx over a gate as an sg13_hv device.

Every number is computed from the kit's rule values (`etchphase rules`); the generator checks the
clearances it derives them from and stops with the rule's name if a kit update breaks one.

## Columns: a cell as data

A cell is a sequence of columns on the 0.48 um grid, alternating diffusion nodes and gates:

    pcg_drv:  "- - VSS/VDD IN OUT -/IN -/VDD - -"

- Node columns sit on x = 0.48 (2k + 1): every node column is a Metal2 track of the kit's tech LEF
  (pitch 0.48, offset 0). A node token names the NMOS and the PMOS net ("n/p", one name for both,
  "-" for no diffusion in that row).
- Gate columns sit halfway between. One name is one poly line through both rows (an inverter's
  gate); "n/p" is split poly, each half ending at its own pad in the channel; "-" is no device, the
  diffusion breaks there (0.96 um between the node columns keeps Act.b). A gate may carry its own
  widths, `A@500,900` (nm).
- Every device is the gate column between its two node columns; devices of different widths share
  a node column (the contact column spans the wider one).

The trick that keeps latches routable: a transmission gate and a clocked inverter are laid out on
interleaved columns so that the TG's NMOS and the clocked inverter's PMOS share one clock poly line,
and the TG's PMOS and the clocked inverter's NMOS the other (e.g. `QN/- m1/GATE CLK X CLKB GATE/m2
-/QN`): no crossed gates, so the two clocks need no ordering in the channel.

## Routing

- VSS / VDD nodes strap straight into their rail in Metal1.
- A net seen only once (a series stack's middle) gets no contact.
- Every other net gets one horizontal Metal1 track (0.21 um, a Via1 fits) in the channel between
  the rows. A node reaches it on Metal2 in its own column (Via1 over the diffusion's contact nearest
  the channel, Via1 on the track); a gate by a 0.30 um poly pad with a contact on its column
  (Cnt.e = 0.14 from any Activ). A net that is only an NMOS and a PMOS contact in one column is just
  a Metal2 strap (an inverter's output).
- Tracks are placed per cell by a left-edge packer: tracks that meet in x stay M1.b apart (pitch
  0.39); in a node column where the NMOS row's net differs from the PMOS row's, the NMOS net's track
  lies at least 0.41 below the PMOS net's (their Metal2 ends, M2.b); at a split gate 0.48 (the two
  poly pads, Gat.b). Each track's range comes from the node Metal1 and gate Activ it meets. With NMOS
  0.42 and PMOS 0.79 the channel runs from y = 1.12 to 2.29: four tracks. A rail used as a gate
  (pcg_clamp_gs) gets a track below (VSS) or above (VDD) every track it meets and a Metal1 riser in
  a rail node column.
- A cell that needs more than the channel holds fails with its name, the column and the nets that
  crowd there; a cycle of ordering constraints (two split gates in opposite order) fails naming the
  columns. `ETCHPHASE_DEBUG_CMOS=<cell>` prints the tracks and constraints.
- The orders of the blocks inside the interface cells were chosen with a small search for the
  lowest channel density (a script under build/, not part of the tool).

Pins: outputs, and inputs that reach a diffusion (GATE, D, PC, PH), are their Metal2 shapes; inputs
that are gates only are their Metal1 track (pin shape on 8/2 and label on 8/25 over the drawn
metal); VDD / VSS are the rails. Every other Metal1 and Metal2 shape is LEF OBS. LEF: `SITE
CoreSite`, CLASS CORE, SYMMETRY X Y. if_sync's PC is an INPUT with USE SIGNAL: in the CMOS world it
is a phase line the cell samples.

## The cells

| cell | function | transistors | size (um) | area (um2) | nearest kit cell (um2) |
|---|---|---|---|---|---|
| if_sync | CMOS-to-adiabatic synchroniser: D latched while PC is low; Y follows PC when D was 1, Y_N when 0, the other held at VSS | 18 | 13.44 x 3.78 | 50.80 | dfrbp_1 52.62, dlhq_1 30.84 |
| if_sense | adiabatic-to-CMOS sense latch: Q = A while EN is high, holds while EN is low or A = A_N = 0 | 16 | 9.60 x 3.78 | 36.29 | dlhq_1 30.84 |
| cmos_icg | clock gate: GCLK = CLK & GATE, GATE latched while CLK is low | 14 | 9.60 x 3.78 | 36.29 | lgcp_1 27.22 (7.20 x 3.78) |
| cmos_clkmux2 | glitch-aware clock mux: X = SL ? A1 : A0, S latched only while A0 and A1 are both low | 26 | 16.32 x 3.78 | 61.69 | mux2_1 18.14 (not glitch-aware) |
| pcg_drv | shifter driver: inverter, NMOS 0.30/0.13, PMOS 3.00/0.13 as two 1.50 um fingers | 2 | 4.80 x 3.78 | 18.14 | |
| pcg_clamp_gs | phase-line clamp, gates on their sources, 16/0.30 um each, 20 fingers of 0.80 | 2 (40 fingers) | 20.16 x 3.78 | 76.20 | |
| pcg_clamp_ref | phase-line clamp, gates on VREFP / VREFN, 16/0.13 um each, 20 fingers of 0.80 | 2 (40 fingers) | 20.16 x 3.78 | 76.20 | |
| pcg_drv_hv | shifter driver with thick-oxide sg13_hv devices: NMOS 6.56/0.45 (16 x 0.41), PMOS 59.00/0.45 (100 x 0.59) | 2 (116 fingers) | 98.88 x 3.78 | 373.77 | |
| pcg_x2_hv | two-phase LC generator core: cross-coupled sg13_hv inverters between PA and PB, each device two series 0.45 um fingers (NMOS 0.41, PMOS 0.59) | 8 | 6.72 x 3.78 | 25.40 | |
| pcg_start | generator start-up: holds PC0 at VSS through the supply ramp, then pulls it to VDD for a few ns (cdl/pcg_start.cdl) | 127 (L = 0.50) | 130.56 x 3.78 | 493.52 | |
| pcg_q4_hv | four-phase LC generator core: four sg13_hv inverters (NMOS 0.30, PMOS 0.45, two series 0.45 um fingers each) between PC0..PC3, four rhigh 0.5 x 50.74 um (about 150 kOhm), four cap_cmim 2.78 x 2.30 um (about 10 fF, a Metal5 bottom and a TopMetal1 top plate), lv copies of pcg_start's output on PC1..PC3; needs one pcg_start on PC0 and two external inductors (docs/cells.md) | 22 (16 hv, 6 lv) + 4 R + 4 C | 144.00 x 3.78 | 544.32 | |
| pcg_q4_trim | trim of one pcg_q4_hv tank: a 6-bit bank of switched cap_cmim on the tank's lines P and N, bit i two 2.30 um wide MIMs of about 5 x 2^i fF (one from P, one from N), each to an nMOS switch to VSS (gate Ti; W 0.30 to 4.80 um, fingers of at most 0.80 um) (docs/cells.md) | 28 (lv) + 12 C | 217.92 x 3.78 | 823.74 | |

All at 1.2 V, sg13_lv, L = 0.13 um unless stated; interface cells NMOS 0.42 / PMOS 0.79 um, the
widths at which the channel holds four tracks. They are larger than the kit's cells (the kit
routes in a denser, hand-placed style; ours pays 0.96 um per device pair for contacted node columns
on the Metal2 grid and a routing channel): icg 1.33 x lgcp_1, if_sense 1.18 x dlhq_1. cmos_clkmux2 replaces
the cross-coupled two-latch design suggested in issue 6 (about 40 transistors, more tracks than
the channel holds) by a single select latch; its CDL states what it guarantees and what not.

Sign-off (each cell alone, it carries its ties): kit DRC (all rules, --no_density) 0 violations and
kit LVS "Netlists match" for all seven (build/signoff/report.md after `etchphase signoff-set` and
flow/signoff/signoff.py). Abutment: a row with every ordered pair of the seven cells, a flipped row
of the pairs mirrored, and rows mixing them with kit cells (inv_1, nand2_1, dlhq_1, mux2_1, decap_4,
fill_1, tielo, dfrbp_1), normal and flipped, passed the kit's DRC with 0 violations.

## Timing rules the cells impose (measured in ngspice, typ corner)

- if_sync: D may change only while PC is at 0. The latch is transparent whenever PC is below about
  VDD/2 (both ramps), so a change while PC is up swaps Y and Y_N part-way down the falling ramp.
  With a 5 ns ramp / 5 ns hold PC and 5 fF loads, the active output follows PC within 23 mV and the
  other stays within 1 mV of VSS.
- if_sense: with EN already high, Q flips when the capturing rail passes about 0.8 V of its ramp;
  with EN raised in the hold phase, Q follows EN within 0.2 ns.
- cmos_icg: CLK to GCLK 164 ps (10 fF); no GCLK activity while CLK is low even with GATE edges
  50-300 ps after the falling CLK edge.
- cmos_clkmux2: every X pulse is a whole A0 or A1 pulse; at a switch the low gap is the inputs' own
  gap between the old clock's fall and the new clock's next rise (0.16 ns seen with unrelated
  clocks). Clocks that are never low together never switch.

## Function after extraction (issue 20)

`flow/liberty/check_function.py` (CI: tests/checks/cmos_function.py; heavier: `make cmos-function`)
compares each cell's Magic extraction (C only; the cells carry their ties, so the extracted well is
VDD and the substrate VSS, which the check asserts) in ngspice with lib/verilog/etchphase_cmos.v in
Icarus (-gspecify, -Ttyp / -Tmax / -Tmin at typ / slow / fast) on one stimulus
(`flow/liberty/function_stimulus.py`, written out for both simulators):

- CMOS inputs (CLK, GATE, A0, A1, S, D) from ideal sources through two kit sg13g2_buf_1; phase-shaped
  inputs (PC, A, A_N, EN) as 5 ns trapezoids; each output loads one sg13g2_buf_1.
- cmos_icg: CLK and GATE held for 2 ns slots, GATE moving 1 ns after CLK (inside CLK high: it must
  not reach GCLK); every run of three slot states, then random slots. cmos_clkmux2: A0, A1, S in
  3 ns slots at 0, 1, 2 ns; every pair of successive states, then random. if_sync: PC a 20 ns
  four-phase cycle, D moving in the wait and, in some cycles, pulsing on the PC plateau (11 to 14 ns);
  every pair of successive cycle kinds, then random. if_sense: the rails carry 1, 0 or nothing each
  cycle, EN moves during their hold and their wait; every (Q before, data, EN over the rise, EN
  after the hold) after a cycle that sets Q, then random. Random parts from a fixed seed.
- The time is cut into windows (edges kept 0.25 ns from any boundary); per window and output,
  ngspice gives the number of moves between the bands below 0.2 VDD and above 0.8 VDD and the band
  at the window's end, Icarus the number of changes and the value at the end. They must be equal; a
  value between the bands at a window's end, or a visit between them that returns (a runt or
  glitch), fails.

Measured (2026-12, this machine): CI (typ and slow, 32 random) icg 98 windows, clkmux2 97, if_sync
98 x 2 outputs (49 cycles), if_sense 80 cycles at each corner, all equal, 48 s of CPU with the
planted cases; `make cmos-function` (typ, slow, fast, 500 random) 11241 window-outputs, all equal,
556 s of CPU. At every window end the outputs were within 1.3 mV of their rail.

Planted, each fails at every corner: six wrong models (tests/cases/cmos_function/model_faults.toml:
clkmux2 select inverted and not latched, if_sense capturing while EN is low, icg latch open while
CLK is high, if_sync outputs swapped and latch transparent), two damaged layouts
(tests/cases/cmos_function/layout: clkmux2 A0 and A1 swapped, icg GCLK PMOS drain contacts removed),
and a stimulus breaking if_sync's timing rule (D moving at 18.1 ns, PC at 0.38 VDD on its falling
ramp): the wrong rail then gets a 0.38 V runt, which the check sees as one.

Seen on the way: D pulsing on the PC plateau (restored 1 ns before the fall) never reaches Y / Y_N
at any corner, so the latch holds while PC is above VDD/2; the timing rule above (D moves only while
PC is 0) stays as it is, since the falling ramp does reopen the latch.

## Views and the block

Liberty at typ, slow and fast, LEF and Verilog of the interface cells: lib/liberty, lib/lef,
lib/verilog/etchphase_cmos.v (`make lib`, flow/liberty; reports/cmos-lib.md). The cells placed and
routed among kit cells by OpenROAD, kit DRC 0 and LVS match: `make block` (flow/block,
reports/block.md).

## Not done

- Denser layouts (uncontacted series nodes still cost a full 0.96 um column pair; doglegs would let
  split gates cross in any order).
