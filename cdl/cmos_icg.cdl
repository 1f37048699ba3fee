* cmos_icg -- integrated clock gate, single-height CMOS row cell (issue 6).
* Hand-written schematic (never extracted).
*
* Function: GCLK = CLK & EN, where EN is GATE latched while CLK is low (transparent-low latch, closes
* as CLK rises). While CLK is high the latch is opaque, so a change of GATE cannot cut or start a
* GCLK pulse: GCLK has no glitch as long as GATE meets setup before the rising CLK edge.
*   INV1   CLK -> CLKB
*   latch  transmission gate GATE -> X while CLK = 0 (MN4 gate CLKB, MP2 gate CLK); INV2 X -> QN;
*          clocked inverter QN -> X enabled while CLK = 1 (MN3 gate CLK, MP3 gate CLKB)
*   NOR2   GCLK = NOR(QN, CLKB) = X & CLK
* 14 transistors.
*
* Sizes (1.2 V sg13_lv, L = 0.13 um everywhere): NMOS W = 0.42 um, PMOS W = 0.79 um (about 1.9 x
* for the hole mobility). These are the widths at which the single-height template's channel holds
* four Metal1 tracks between the rows (docs/cmos.md); the cell drives local clock loads of a few
* gates (the issue's interface use), not a clock tree.
* Layout (src/cells/cmos.rs): the latch's transmission gate and clocked inverter sit on interleaved
* columns, so CLK and CLKB each form one poly line across both rows (no crossed gates).
.SUBCKT cmos_icg CLK GATE GCLK VDD VSS
*.PININFO CLK:I GATE:I GCLK:O VDD:B VSS:B
* INV2: X -> QN
MN1 QN X VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP1 QN X VDD VDD sg13_lv_pmos m=1 w=0.79u l=0.13u ng=1
* latch: clocked inverter QN -> X (CLK = 1) and transmission gate GATE -> X (CLK = 0)
MN2 m1 QN VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN3 X CLK m1 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN4 GATE CLKB X VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP2 X CLK GATE VDD sg13_lv_pmos m=1 w=0.79u l=0.13u ng=1
MP3 X CLKB m2 VDD sg13_lv_pmos m=1 w=0.79u l=0.13u ng=1
MP4 m2 QN VDD VDD sg13_lv_pmos m=1 w=0.79u l=0.13u ng=1
* INV1: CLK -> CLKB
MN5 CLKB CLK VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP5 CLKB CLK VDD VDD sg13_lv_pmos m=1 w=0.79u l=0.13u ng=1
* NOR2(QN, CLKB) -> GCLK
MN6 GCLK QN VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN7 GCLK CLKB VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP6 m3 QN VDD VDD sg13_lv_pmos m=1 w=0.79u l=0.13u ng=1
MP7 GCLK CLKB m3 VDD sg13_lv_pmos m=1 w=0.79u l=0.13u ng=1
.ENDS
