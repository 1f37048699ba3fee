* cmos_clkmux2 -- glitch-aware 2:1 clock multiplexer, single-height CMOS row cell (issue 6).
* Hand-written schematic (never extracted).
*
* Function: X = SL ? A1 : A0, where SL is the select S latched while both clocks are low:
*   NOR2   E = NOR(A0, A1) (high only while A0 = A1 = 0); INV E -> EB
*   latch  transmission gate S -> SL while E = 1 (MN4 gate E, MP2 gate EB); INV2 SL -> SLN;
*          clocked inverter SLN -> SL enabled while E = 0 (MN3 gate EB, MP3 gate E)
*   output X = NAND(NAND(A0, SLN), NAND(A1, SL))
* Behaviour: the selection can change only while both inputs are low, when the output is low
* whichever input it shows; so switching never cuts a high pulse short or makes a runt pulse: X
* simply continues with the next rising edge of the newly selected clock. Limits (stated, not
* hidden): S must be stable a setup time before the first rising edge that ends a both-low window
* (a change racing that edge can still produce a short pulse, as with any single-latch design),
* and if the two clocks are never low together the selection does not change. Every high pulse of
* X is a whole pulse of A0 or A1; the low gap at a switch is the inputs' own gap between the old
* clock's fall and the new clock's next rise, which unrelated clocks can make short (0.16 ns seen
* in build/cmos_sim). The two-latch design has the same property; a mux that guarantees a full
* low phase needs edge-triggered enables (about twice the transistors). This replaces the
* cross-coupled two-latch design suggested in issue 6 (about 40 transistors), which needs more
* channel tracks than the single-height template holds (docs/cmos.md).
* 26 transistors.
*
* Sizes (1.2 V sg13_lv, L = 0.13 um): NMOS W = 0.42 um, PMOS W = 0.79 um, the template's four-track
* widths (docs/cmos.md).
.SUBCKT cmos_clkmux2 A0 A1 S X VDD VSS
*.PININFO A0:I A1:I S:I X:O VDD:B VSS:B
* INV: E -> EB
MN1 EB E VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP1 EB E VDD VDD sg13_lv_pmos m=1 w=0.79u l=0.13u ng=1
* latch: clocked inverter SLN -> SL (E = 0) and transmission gate S -> SL (E = 1)
MN2 m1 SLN VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN3 SL EB m1 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN4 S E SL VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP2 SL EB S VDD sg13_lv_pmos m=1 w=0.79u l=0.13u ng=1
MP3 SL E m2 VDD sg13_lv_pmos m=1 w=0.79u l=0.13u ng=1
MP4 m2 SLN VDD VDD sg13_lv_pmos m=1 w=0.79u l=0.13u ng=1
* INV2: SL -> SLN
MN5 SLN SL VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP5 SLN SL VDD VDD sg13_lv_pmos m=1 w=0.79u l=0.13u ng=1
* NOR2(A0, A1) -> E
MN6 E A1 VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN7 E A0 VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP6 E A1 m3 VDD sg13_lv_pmos m=1 w=0.79u l=0.13u ng=1
MP7 m3 A0 VDD VDD sg13_lv_pmos m=1 w=0.79u l=0.13u ng=1
* N1 = NAND2(A0, SLN)
MN8 m5 SLN VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN9 N1 A0 m5 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP8 N1 SLN VDD VDD sg13_lv_pmos m=1 w=0.79u l=0.13u ng=1
MP9 N1 A0 VDD VDD sg13_lv_pmos m=1 w=0.79u l=0.13u ng=1
* N2 = NAND2(A1, SL)
MN10 N2 A1 m6 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN11 m6 SL VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP10 N2 A1 VDD VDD sg13_lv_pmos m=1 w=0.79u l=0.13u ng=1
MP11 N2 SL VDD VDD sg13_lv_pmos m=1 w=0.79u l=0.13u ng=1
* X = NAND2(N1, N2)
MN12 m7 N2 VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN13 X N1 m7 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP12 X N2 VDD VDD sg13_lv_pmos m=1 w=0.79u l=0.13u ng=1
MP13 X N1 VDD VDD sg13_lv_pmos m=1 w=0.79u l=0.13u ng=1
.ENDS
