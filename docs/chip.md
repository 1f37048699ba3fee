# The test chip (issue 12)

    etchphase chip --pads --seal --out build/chip     # or: make chip
    make chip-signoff                                  # kit DRC with density, kit LVS, pad check, seal check
    make chip-faults                                   # planted faults: two pads swapped, seal ring left out

`etchphase chip` runs flow/chip/chip.py: the 32-stage PFAL chain with its on-chip four-phase generator
(`etchphase chain` and flow/chain/run.py as they stand: pcg_drv_hv drivers, pcg_clamp_ref clamps with the
chain's pcg_ref, pcg_start, if_sync in, if_sense out), the CMOS reference block, the sg13g2_io pad ring with
bond pads, the kit's seal ring and the kit's filler. It writes build/chip/chip_top.gds (final),
chip_top.v (the top OpenROAD placed and routed), chip_top.cdl (the netlist the kit's LVS compares with)
and pads.md (the table below). Every netlist is written from the chip's description (flow/chip/desc.py);
nothing is extracted from the layout.

## What is on the die

| block | what | size |
|---|---|---|
| u_chain (chain32) | 32 x pfal_buf_x1 in 2 adiabatic rows, if_sync, if_sense, the generator (4 x pcg_drv_hv, 4 x pcg_clamp_ref, pcg_ref, pcg_start), routed by flow/chain | 138.7 x 38.7 um |
| u_ref (cmos_ref) | 32 x sg13g2_dfrbp_1 shift register, clocked RCLK0/RCLK1 -> cmos_clkmux2 -> cmos_icg -> sg13g2_buf_8 -> every flip-flop; RESET_B on a sg13g2_tiehi (flow/chip/ref.tcl: no resizing, no buffering, no clock tree, so the routed block is its description plus fill cells) | 65.3 x 65.3 um |
| pad ring | 24 sg13g2_io pads (6 a side, abutting: no IO filler needed), 4 sg13g2_Corner, 24 bond pads (bondpad_70x70 of the ihp-sg13g2 platform), placed with the platform's pad.tcl commands (make_io_sites, place_pads, place_corners, place_io_fill, connect_by_abutment, place_bondpad) | 1120 x 1120 um die |
| seal ring | the kit's sealring.py (SG13_dev PCell) | 1055.6 x 1055.6 um ring |
| filler | the kit's filler.py (Activ/GatPoly, Metal1-5, TopMetal1-2) | whole die |

The die is the smallest square that holds the pads: each side is two IO offsets (70 um bond pad + 70 um
seal-ring space, the platform's IO_SEALRING_OFFSET), two 180 um corners and six 80 um pads: 2 x 140 +
2 x 180 + 6 x 80 = 1120 um, 1.254 mm2. 24 pads need 6 a side; the core inside the ring (480 x 480 um) holds
both blocks with room to spare: the pads, not the logic, set the size.

## Supply domains

Each domain has its own pad so that its current can be measured alone:

| domain | pads | supplies |
|---|---|---|
| ADB | VDD_ADB | the generator and the adiabatic chain with if_sync and if_sense (chain32 has one VDD: its interface cells cannot be split from the generator without changing flow/chain) |
| REF | VDD_REF | the CMOS reference register with its clock mux, clock gate and clock buffer |
| IO | VDD / VSS (sg13g2_IOPadVdd / Vss), IOVDD / IOVSS (sg13g2_IOPadIOVdd / IOVss, IOVSS twice) | the pad ring: VDD the 1.2 V core side of the IO cells (input buffers, level shifters), IOVDD the 3.3 V drivers and ESD |
| GND | VSS_CORE | the ground of both blocks. On the common p substrate the blocks' grounds are one net with the substrate (their taps), so the ground cannot be split per domain; each domain's current is measured on its VDD pad |

The block supplies, the phases and the inductor nodes go through sg13g2_IOPadAnalog pads and are routed by
OpenROAD's detailed router as ordinary nets (the currents are microamperes: the chain takes about 10 uA,
the generator's peak inductor current is about 35 uA).

## ESD of the chosen pads, and the phases

sg13g2_IOPadAnalog connects the bond pad straight to the core (its `pad` pin); its protection is a DCP diode
to IOVDD, a DCN diode to IOVSS and two off-state thick-oxide clamps (sg13g2_Clamp_P20N0D, gate to IOVDD
through a resistor; sg13g2_Clamp_N20N0D, gate to IOVSS). Nothing conducts while the pad stays between
IOVSS - 0.6 V and IOVDD + 0.6 V (the diodes' forward voltage). The phases and inductor nodes swing
-0.28 .. 1.44 V (pcg_drv_hv with pcg_clamp_ref, extracted, typ; reports/generator.md): the top is far below
IOVDD = 3.3 V, the bottom is 0.28 V below IOVSS, where the DCN diode passes well under a nanoampere. The
digital pads (sg13g2_IOPadIn, sg13g2_IOPadOut4mA) would load a phase with their level shifters and clamp it
to their own levels: they are used only for DIN, DOUT and the reference's logic. The pads' own capacitance
(ESD diodes, clamps, the 70 um bond pad) adds to each phase line's load; see docs/test-plan.md for the
inductor values.

## Pads

<!-- pad table -->
| # | side, place | pad (bond pad net) | kit cell | domain | core net | block pins | function |
|---|---|---|---|---|---|---|---|
| 1 | south 1 | IOVSS | sg13g2_IOPadIOVss | IO | - | - | 3.3 V IO ground (pad drivers, ESD) |
| 2 | south 2 | VSS | sg13g2_IOPadVss | IO | - | - | pad ring 1.2 V logic ground |
| 3 | south 3 | VDD | sg13g2_IOPadVdd | IO | - | - | pad ring 1.2 V logic supply (input buffers, level shifters) |
| 4 | south 4 | VSS_CORE | sg13g2_IOPadAnalog | GND | VSS_CORE | u_chain.VSS, u_ref.VSS | core ground: chain32 and cmos_ref VSS (the substrate) |
| 5 | south 5 | IOVDD | sg13g2_IOPadIOVdd | IO | - | - | 3.3 V IO supply (pad drivers, ESD) |
| 6 | south 6 | VDD_ADB | sg13g2_IOPadAnalog | ADB | VDD_ADB | u_chain.VDD | 1.2 V supply of the generator + adiabatic chain, if_sync, if_sense |
| 7 | east 1 | DIN | sg13g2_IOPadIn | ADB | din | u_chain.DIN | chain data in (to if_sync; changes while PC3 waits) |
| 8 | east 2 | DOUT | sg13g2_IOPadOut4mA | ADB | dout | u_chain.DOUT | chain data out (from if_sense, 8 cycles after DIN) |
| 9 | east 3 | LX0 | sg13g2_IOPadAnalog | ADB | LX0 | u_chain.LX0 | inductor L0 (LX0-PC0), driver side of phase 0 |
| 10 | east 4 | PC0 | sg13g2_IOPadAnalog | ADB | PC0 | u_chain.PC0 | inductor L0 (LX0-PC0), phase 0 line and its probe |
| 11 | east 5 | LX1 | sg13g2_IOPadAnalog | ADB | LX1 | u_chain.LX1 | inductor L1 (LX1-PC1), driver side of phase 1 |
| 12 | east 6 | PC1 | sg13g2_IOPadAnalog | ADB | PC1 | u_chain.PC1 | inductor L1 (LX1-PC1), phase 1 line and its probe |
| 13 | north 1 | VDD_REF | sg13g2_IOPadAnalog | REF | VDD_REF | u_ref.VDD | 1.2 V supply of the CMOS reference register |
| 14 | north 2 | RDOUT | sg13g2_IOPadOut4mA | REF | rdout | u_ref.dout | reference register data out (last flip-flop's Q) |
| 15 | north 3 | PC3 | sg13g2_IOPadAnalog | ADB | PC3 | u_chain.PC3 | inductor L3 (LX3-PC3), phase 3 line and its probe |
| 16 | north 4 | LX3 | sg13g2_IOPadAnalog | ADB | LX3 | u_chain.LX3 | inductor L3 (LX3-PC3), driver side of phase 3 |
| 17 | north 5 | PC2 | sg13g2_IOPadAnalog | ADB | PC2 | u_chain.PC2 | inductor L2 (LX2-PC2), phase 2 line and its probe |
| 18 | north 6 | LX2 | sg13g2_IOPadAnalog | ADB | LX2 | u_chain.LX2 | inductor L2 (LX2-PC2), driver side of phase 2 |
| 19 | west 1 | RCLK0 | sg13g2_IOPadIn | REF | rclk0 | u_ref.clk0 | reference clock 0 (cmos_clkmux2 A0) |
| 20 | west 2 | RCLK1 | sg13g2_IOPadIn | REF | rclk1 | u_ref.clk1 | reference clock 1 (cmos_clkmux2 A1) |
| 21 | west 3 | RSEL | sg13g2_IOPadIn | REF | rsel | u_ref.sel | clock select (cmos_clkmux2 S: 0 = RCLK0) |
| 22 | west 4 | REN | sg13g2_IOPadIn | REF | ren | u_ref.en | clock enable (cmos_icg GATE) |
| 23 | west 5 | RDIN | sg13g2_IOPadIn | REF | rdin | u_ref.din | reference register data in (first flip-flop's D) |
| 24 | west 6 | IOVSS | sg13g2_IOPadIOVss | IO | - | - | 3.3 V IO ground, second pad (joined to IOVSS by the ring) |
<!-- end pad table -->

Placement: south and north sides left to right, east and west bottom to top (place_pads). The supply pads'
nets are the ring they sit on (IOVSS2 is the ring's IOVSS). Found while building the ring: the kit's io
cells have contacts and TopVia2 cuts at their edges, so some abutting pairs break the kit's rules: an
sg13g2_IOPadIOVdd with an IOPadIOVss, IOPadIOVdd, IOPadVss, IOPadVdd or IOPadIn on its right gives Cnt.b
(edge contacts 0.175 um apart, 82 hits in the first ring), IOPadVdd beside IOPadIOVdd gives TV2.b (TopVia2
1.0 um apart, 44 hits in the first chip). The order above keeps an analog pad on both sides of IOVDD and
VDD; flow/chip/desc.py refuses an order with one of those pairs.

## Sign-off

Last run (build/chip built by `flow/chip/chip.py build --pads --seal --reuse-blocks`, blocks from the same
flow; a shared 8-core machine at load 70 to 146, so every time is several times an idle machine's):

| step | result | time |
|---|---|---|
| chain (flow/chain/run.py --stages 32, no sign-off of its own) | 50 instances, route 0 violations | 128 s (CI test run) |
| ref (flow/chip/ref.tcl, merge) | 32 dfrbp_1, clkmux2, icg, buf_8, tiehi + 453 fill cells; route 0 violations; kit LVS of the block alone: match | 65-84 s |
| top (OpenROAD: ring, blocks, global + detailed route) | 54 instances, 19 routed nets, 0 violations | 11-22 s |
| merge, seal | 57 cells, 24 bond pads labelled; kit sealring.py | 1 s, 4-5 s |
| fill (kit filler.py) | Activ/GatPoly, Metal1-5, TopMetal1-2 | 189-325 s |
| seal check | one EdgeSeal ring 1055.6 x 1055.6 um in the 1120 x 1120 um die, every shape inside | 48 s |
| pad check | 24 pads, 24 table rows, 0 faults | 3 s |
| kit DRC, all rules, WITH density, after the filler (--mp 4) | **0 violations** | 846 s |
| kit LVS against chip_top.cdl | **no match**: every mismatched device is inside the kit's io cells, whose own layout and netlist the kit's deck does not match (below) | 586 s (490 s on chip_nofill.gds, now) |

Recommended-rule hits (reported apart, not waived; each stays for the reason given):

| rule | hits | where | why it stays |
|---|---|---|---|
| Pad.kR (no TopVia2 under the pad opening) | 576 | bondpad_CDNS_701964819630, inside the platform's bondpad_70x70 | the bond pad cell of the ihp-sg13g2 platform (the one place_bondpad places) has its TopVia2 array under the opening; a bond pad of our own with the TopVia2 outside the opening would remove them (not drawn) |
| Pad.fR_M2..TM2 (metal exit from the pad opening >= 7 um) | 205 + 24 x 4 + 30 | top, where each bond pad meets its io cell | place_bondpad puts the 70 um bond pad against the io cell's 3 um pad terminal (the platform's IO_BONDPAD offset); a 7 um exit needs the bond pads 4 um further out, into the 70 um seal-ring space the platform reserves, and a die 8 um larger |
| Pad.d1R (pad opening to Activ >= 11.2 um) | 4 | bondpad_70x70 against the io cells' guard-ring Activ | same placement: the opening ends at the io cell's edge, the io cells' Activ guard rings are closer than 11.2 um to it |

The same hits are on the pad ring without the core (kit-notes). The first chip had 44 TV2.b and the first
ring 82 Cnt.b, both from abutting io cells (the pad order above fixes them).

### LVS

The kit's run_lvs.py (strict ports, flat, never --ignore_top_ports_mismatch) does not match, and cannot
with the kit as it ships: the kit's own io cells do not match the kit's own LVS deck, alone or abutting.
Every device of chain32 and cmos_ref is matched; every unmatched device is inside an io pad.

| run (chip_nofill.gds of the same build) | device pairs | matched | not matched | pins not matched | time |
|---|---|---|---|---|---|
| io netlist read as before (ptap1 taps as X calls, `.GLOBAL sub!`) | 1739 | 1543 | 196 | 0 | 486 s |
| io netlist read as now (below) | 1729 | 1595 | 134 | 0 | 490 s |

Now: schematic-only rppd 20 and dantenna 2, layout-only rppd 1; paired but with a parameter or net that
differs: dantenna 22, dpantenna 21, rppd 21, ptap1 2, sg13_hv_nmos 21, sg13_hv_pmos 16, sg13_lv_nmos 4,
sg13_lv_pmos 4; 103 nets (the pad nets, VDD, IOVDD and nets inside the pads). The load average was 70.

**How the chip reads the kit's io CDL** (flow/chip/chip.py, io_netlist; syntax only, every device and
connection as the kit wrote it): continuation lines joined; `$[res_rppd]` written `$rppd` (as shipped the
reader stops: "Can't find a value for a R, C or L device"); the substrate taps `XR2 vss sub! / ptap1 A=..
Perim=..` written as R lines, the form the kit's deck writes ptap1 in and its reader takes (as X lines the
reader took them for calls of a subcircuit that does not exist, and all 64 taps silently left the
comparison); the CDL's `*.GLOBAL sub!` (a CDL statement behind its asterisk) made an explicit pin sub! of
every io subcircuit that uses it. chip_top (flow/chip/desc.py) ties every io cell's sub! to VSS_CORE: the
layout has one p substrate, tied to VSS_CORE by the blocks' substrate taps (the io cells tie theirs only
through ptap1 resistors). The kit's spice/sg13g2_io.spi reads as an empty netlist.

**Where the kit's netlist and the kit's deck disagree** (flow/chip/iolvs.py, `make chip-io-lvs`: the kit's
run_lvs.py on the kit's io GDS as shipped, subcell pin labels removed as merge_top.py removes them; 22 runs,
95 s on 2 cores):

1. rppd resistors without the PolyRes layer. The deck extracts rppd only under PolyRes (128/0)
   (rule_decks/res_derivations.lvs: `polyres_mk = polyres_drw.and(extblock_drw)...`; the kit's own rppd
   PCell draws it). In the io GDS only sg13g2_Clamp_N20N0D and sg13g2_Clamp_P20N0D have PolyRes.
   sg13g2_RCClampResistor alone: 26 rppd in the kit's netlist, **no device extracted at all**: its poly is a
   wire, so in sg13g2_IOPadVdd and sg13g2_IOPadIOVdd the supply is shorted to the RC clamp's timing node.
   sg13g2_SecondaryProtection alone: its rppd is not extracted, pad and core are one net (sg13g2_IOPadIn,
   sg13g2_IOPadAnalog, the InOut pads). The antenna diodes and the nets around them follow. IHP-Open-PDK
   issue #1218 (open) reports the secondary protection's case.
2. rppd ps. The deck measures ps only on a resistor with bends (rule_decks/custom_extractor.lvs,
   calc_res_params) and gives a straight one ps = 0; the kit's CDL has ps=180n on every rppd, and ps is
   compared (DeviceCustomRes: w, l, ps, b primary, no tolerance). The analog pad's two clamp gate resistors
   (straight) therefore differ; with ps=0 in their lines both pair, and their clamps with them (what-if of
   sg13g2_IOPadAnalog alone). The body of the P clamp's rppd is iovdd on both sides (it sits in the n-well).
3. ptap1 area and perimeter. The CDL gives each tap the area and perimeter of a square (w = l): in
   sg13g2_io_inv_x1 A=624.1f Perim=3.16u (790 nm square), the deck measures the real tie region, A=0.624p
   P=4.76u, and compares both exactly (CustomTap). The same netlist with the deck's two numbers matches. Abutting
   pads merge their tie regions, so the ring's perimeter is not even the sum of the cells'.

| case (kit values) | kit LVS | what-if: ptap1 A/P and clamp ps as the deck measures |
|---|---|---|
| sg13g2_IOPadIOVss alone | no match (ptap1) | **match** |
| sg13g2_IOPadVss, sg13g2_Corner alone | no match | no match: iovss is in pieces in the cell alone (joined through the neighbours) |
| sg13g2_IOPadOut4mA alone | no match | no match: its level shifters' iovdd is a piece of its own alone |
| sg13g2_IOPadVdd, sg13g2_IOPadIOVdd alone | no match | no match: RCClampResistor not extracted (1) |
| sg13g2_IOPadIn, sg13g2_IOPadAnalog alone | no match | no match: SecondaryProtection's rppd not extracted (1) |
| IOPadIOVss abutting IOPadVss | no match (ptap1) | **match** (planted: iovss and vss swapped on one pad: no match) |
| IOPadOut4mA abutting IOPadIn | no match | no match: only the secondary protection's rppd and the two diodes and nets it shorts |

No honest fix is left: (1) is the kit's layout against the kit's deck (no reading of the netlist makes the
deck see a resistor; writing the chip's CDL without it would delete a device), (2) and (3) are parameters
the kit's netlist states and the deck measures otherwise (writing the deck's numbers into the netlist is
changing the kit's devices to fit the checker: used only in the what-if above, never for a verdict). The
deck has no documented option for either. LVS stays failing; make chip-signoff reports it.

### Planted faults (flow/chip/faults.py, make chip-faults)

| fault | caught by | result |
|---|---|---|
| sg13g2_IOPad_lx0 and sg13g2_IOPad_pc0 swapped in the layout (each with its bond pad label; the wires stay) | pad check | "east 3: bond pad label PC0, the table says LX0", "east 4: ... LX0, the table says PC0" (CI: tests/checks/chip.py) |
| same | kit LVS | no match, but the good chip does not match either (above): the kit's LVS cannot tell this fault apart while the kit's io cells fail its deck; the pad check is the check that catches it |
| seal ring left out | seal check (ours) | "no EdgeSeal (39/0) shape: the seal ring is missing" (CI) |
| same | kit DRC with density | 13 violations (AFil.g 1, AFil.g2 3, GFil.g 1, M1.j 1, M2.j 1, M1Fil.h 3, M2Fil.h 3): without the seal ring's EdgeSeal boundary the density deck takes the whole layout as the chip area. The kit's seal-ring rules (6.10 Seal.*) check a seal ring that is there and say nothing when it is missing |

### In CI

tests/checks/chip.py, two tests. test_chip_pads_seal_faults: the chip as the user builds it (`etchphase chip
--pads --seal`, run as written in a fresh folder: build/chip/chip_top.gds with the kit's filler), the pad check,
the seal check and the fill check (flow/chip/signoff.py fill: the filler's shapes, datatype 22, on Activ, GatPoly,
Metal1-5, TopMetal1-2) on chip_top.gds, the pad table of this page against flow/chip/desc.py, the chip's CDL (the
io netlist's 64 ptap1 taps as devices, no .GLOBAL, every io cell's substrate on VSS_CORE), and the planted faults:
swapped pads and the missing seal ring by the pad and seal checks (built --no-fill on the same blocks), the chip
before the filler (chip_sealed.gds, which the call leaves) by the fill check: 190 s wall, 234 s CPU on a loaded
machine (the call 158 s, of it the filler about 125 s of one core; the build without the filler 32 s wall, 68 s
CPU). test_io_cells_kit_lvs: flow/chip/iolvs.py's leaf,
pair and what-if cases (RCClampResistor: 26 rppd, none extracted; IOVss | Vss matches only with the deck's
ptap1 values; the planted swap does not match): 66.0 s on one core. The kit DRC with density (846 s here) and the kit LVS of the whole chip do not fit CI: they are
`make chip-signoff`, listed in reports/unmet.csv with these times. The chain's own kit DRC and LVS are in CI
through the chain tests (test_call_chain32: `etchphase chain --stages 32 --phases 4`, the same construction as
the chip's chain32 byte for byte, routed by flow/chain/run.py --construction); the pad ring's DRC only through make chip-signoff.

### The chip core as a system

`make chip-system` (flow/chain/system.py --pads): the chip's extracted chain32 with its generator from a 1 us
supply ramp, the chip's analog pads (the kit's sg13g2_IOPadAnalog characterised, wiring, bond pad, route:
856..919 fF per node) on LX0..3 and PC0..3. Typ, 1.377 mH: the ring starts by itself (1.88 us), runs at
3.184 MHz (6.353 without the pads), the pattern comes through (40/40), 8486 fJ per cycle from VDD_ADB, 27.0 uW;
slow 3.204 MHz, 45/45, 22.5 uW. The start-up is marginal: with a capacitance across each inductor the ring
latched at 0.1, 1, 2 and 4.22 pF (the last a real 1.5 mH part, at ramps of 0.3 to 10 us) and started at 0.3 pF.
Figures, run times and caveats: docs/test-plan.md.

### Not done

Both clamp variants side by side: the chip has one generator, the chain's default (pcg_drv_hv +
pcg_clamp_ref + pcg_start). The fast corner of the chip core with pads; bond wires, package and board.

## How it is built (flow/chip/)

| file | what |
|---|---|
| desc.py | the chip's description: pads, nets, domains, blocks; writes chip_top.v, chip_top.cdl, cmos_ref.v/.cdl and the pad table |
| chip.py | the build, each step timed (chain, ref, top, merge, seal, fill, cdl) |
| ref.tcl | the CMOS reference block in OpenROAD |
| top.tcl | the chip's top in OpenROAD: pad ring as pad.tcl does it, blocks fixed, routing obstructions over the pad ring, global and detailed routing of every core net |
| merge_top.py | DEF + the kit's io GDS, the bond pad, the blocks -> one GDS; bond pads labelled with their nets from the DEF |
| padcheck.py | every pad against the table above, from the GDS (labels, metal connectivity, the blocks' own pin labels) |
| signoff.py | the kit's DRC with density, the kit's LVS, the pad check, the seal check |
| faults.py | the planted faults |
| chip.mk | make chip, chip-signoff, chip-faults |

Notes: the io LEF given to the router keeps only the core-edge port of sg13g2_IOPadAnalog's pad pin (with
the bond-side port the router crossed the ring to reach it); routing obstructions over the whole ring keep
the router out of the ring's metal; the chain's LEF has its GDS origin at FOREIGN 0 0.44, and KLayout's DEF
reader applied that offset with the wrong sign (the chain's pins came out 0.88 um below the router's wires,
found by the pad check), so merge_top.py places the chain's GDS itself.
