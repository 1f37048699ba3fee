* pcg_start -- start-up cell of the four-phase power-clock generator (issue 13 item 3).
* Hand-written schematic (never extracted). PH goes to phase line PC0; one cell per generator.
*
* Why: four drivers in a ring are also a latch (DC loop gain far above 1), and from a supply ramp
* the ring settles in it (PC0..PC3 = 0 1 0 1 or 1 0 1 0) and never oscillates (reports/generator.md).
* The transient that does start it (.ic v(pc0)=VDD) is the latch with one line flipped and no
* inductor current. This cell makes that state on silicon: while the supply ramps and for a while
* after, HOLD (MH) keeps PC0 at VSS, which picks the latch 0 1 0 1 (a consistent state: no driver
* fights it, no inductor current builds); then MH lets go and KICK (MK) pulls PC0 to VDD for a few
* ns: PC0 flipped, the inductor currents still near zero, and the ring runs as from the .ic.
* Measured with ideal HOLD/KICK signals: every kick from 2 to 60 ns started both drivers at typ,
* slow and fast; without the cell every ring latched (tests/checks/generator.py).
*
* Circuit (every device L = 0.50 um, sizes from flow/pcg simulations of this cell from a 1 us ramp):
*   timer  MR1..MR100: a series PMOS stack from VDD to X (0.40 um each, gates on A2, low until the
*          release), 125 squares of channel; MC1: NMOS capacitor on X (100 fingers x 0.90 um,
*          about 0.6 pF). With the 0.5 pF test load on PH the release (A3 falls) came at 1.43 /
*          1.73 / 2.23 us after the ramp started (fast / typ / slow).
*   MF     PMOS from VDD to X, gate A1: once X passes INV1's threshold, A1 falls and MF pulls X to
*          VDD (positive feedback: without it X stalled at the threshold when A2 cut the stack off).
*          After start-up X stays at VDD, A1 low, A2 high, A3 low: the stack, MH and MK are off, no
*          static current but leakage.
*   INV1, INV2  X -> A1 -> A2;  INV3  A2 -> A3 = HOLD.
*   D      D1 = A2 inverted and late: six series 0.30 um fingers each side, loaded by a 12 um NMOS
*          capacitor (MCD); it falls 4.7 / 7.0 / 13 ns (fast / typ / slow) after A2 rises.
*   NAND   KICKB = NAND(A2, D1): low from A2's rise until D1 falls, the kick pulse.
*   MH     2.00 um NMOS, PH to VSS, gate A3: holds PC0 low against the ring's own start.
*   MK     4.00 um PMOS, PH to VDD, gate KICKB: pulls PC0 (0.5 pF line) to VDD within the pulse.
* After start-up PH's overshoot beyond the rails (about 0.24 V) leaks a few nA through MH and MK
* (they act as very weak clamps).
* Limits: the timer is an RC from the ramp, so it is made for ramps of about 1 us; a much slower
* ramp lets X follow VDD and the hold ends before the supply is up (it is not a level detector).
* Layout (src/cells/cmos.rs): a single-height CoreSite row cell; the timer's capacitor fingers sit
* under its resistor fingers (split gates X / A2); the kit's LVS combines the parallel fingers.
.SUBCKT pcg_start PH VDD VSS
*.PININFO PH:B VDD:B VSS:B
MR1 r1 A2 VDD VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR2 r2 A2 r1 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR3 r3 A2 r2 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR4 r4 A2 r3 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR5 r5 A2 r4 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR6 r6 A2 r5 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR7 r7 A2 r6 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR8 r8 A2 r7 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR9 r9 A2 r8 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR10 r10 A2 r9 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR11 r11 A2 r10 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR12 r12 A2 r11 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR13 r13 A2 r12 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR14 r14 A2 r13 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR15 r15 A2 r14 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR16 r16 A2 r15 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR17 r17 A2 r16 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR18 r18 A2 r17 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR19 r19 A2 r18 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR20 r20 A2 r19 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR21 r21 A2 r20 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR22 r22 A2 r21 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR23 r23 A2 r22 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR24 r24 A2 r23 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR25 r25 A2 r24 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR26 r26 A2 r25 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR27 r27 A2 r26 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR28 r28 A2 r27 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR29 r29 A2 r28 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR30 r30 A2 r29 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR31 r31 A2 r30 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR32 r32 A2 r31 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR33 r33 A2 r32 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR34 r34 A2 r33 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR35 r35 A2 r34 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR36 r36 A2 r35 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR37 r37 A2 r36 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR38 r38 A2 r37 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR39 r39 A2 r38 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR40 r40 A2 r39 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR41 r41 A2 r40 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR42 r42 A2 r41 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR43 r43 A2 r42 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR44 r44 A2 r43 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR45 r45 A2 r44 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR46 r46 A2 r45 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR47 r47 A2 r46 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR48 r48 A2 r47 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR49 r49 A2 r48 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR50 r50 A2 r49 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR51 r51 A2 r50 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR52 r52 A2 r51 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR53 r53 A2 r52 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR54 r54 A2 r53 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR55 r55 A2 r54 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR56 r56 A2 r55 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR57 r57 A2 r56 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR58 r58 A2 r57 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR59 r59 A2 r58 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR60 r60 A2 r59 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR61 r61 A2 r60 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR62 r62 A2 r61 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR63 r63 A2 r62 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR64 r64 A2 r63 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR65 r65 A2 r64 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR66 r66 A2 r65 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR67 r67 A2 r66 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR68 r68 A2 r67 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR69 r69 A2 r68 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR70 r70 A2 r69 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR71 r71 A2 r70 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR72 r72 A2 r71 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR73 r73 A2 r72 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR74 r74 A2 r73 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR75 r75 A2 r74 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR76 r76 A2 r75 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR77 r77 A2 r76 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR78 r78 A2 r77 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR79 r79 A2 r78 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR80 r80 A2 r79 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR81 r81 A2 r80 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR82 r82 A2 r81 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR83 r83 A2 r82 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR84 r84 A2 r83 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR85 r85 A2 r84 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR86 r86 A2 r85 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR87 r87 A2 r86 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR88 r88 A2 r87 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR89 r89 A2 r88 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR90 r90 A2 r89 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR91 r91 A2 r90 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR92 r92 A2 r91 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR93 r93 A2 r92 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR94 r94 A2 r93 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR95 r95 A2 r94 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR96 r96 A2 r95 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR97 r97 A2 r96 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR98 r98 A2 r97 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR99 r99 A2 r98 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MR100 X A2 r99 VDD sg13_lv_pmos m=1 w=0.40u l=0.50u ng=1
MC1 VSS X VSS VSS sg13_lv_nmos m=1 w=90.00u l=0.50u ng=1
MF X A1 VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.50u ng=1
MN1 A1 X VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.50u ng=1
MP1 A1 X VDD VDD sg13_lv_pmos m=1 w=0.79u l=0.50u ng=1
MN2 A2 A1 VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.50u ng=1
MP2 A2 A1 VDD VDD sg13_lv_pmos m=1 w=0.79u l=0.50u ng=1
MDN1 dn1 A2 VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.50u ng=1
MDP1 dp1 A2 VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.50u ng=1
MDN2 dn2 A2 dn1 VSS sg13_lv_nmos m=1 w=0.30u l=0.50u ng=1
MDP2 dp2 A2 dp1 VDD sg13_lv_pmos m=1 w=0.30u l=0.50u ng=1
MDN3 dn3 A2 dn2 VSS sg13_lv_nmos m=1 w=0.30u l=0.50u ng=1
MDP3 dp3 A2 dp2 VDD sg13_lv_pmos m=1 w=0.30u l=0.50u ng=1
MDN4 dn4 A2 dn3 VSS sg13_lv_nmos m=1 w=0.30u l=0.50u ng=1
MDP4 dp4 A2 dp3 VDD sg13_lv_pmos m=1 w=0.30u l=0.50u ng=1
MDN5 dn5 A2 dn4 VSS sg13_lv_nmos m=1 w=0.30u l=0.50u ng=1
MDP5 dp5 A2 dp4 VDD sg13_lv_pmos m=1 w=0.30u l=0.50u ng=1
MDN6 D1 A2 dn5 VSS sg13_lv_nmos m=1 w=0.30u l=0.50u ng=1
MDP6 D1 A2 dp5 VDD sg13_lv_pmos m=1 w=0.30u l=0.50u ng=1
MCD VSS D1 VSS VSS sg13_lv_nmos m=1 w=12.00u l=0.50u ng=1
MNA KICKB A2 na VSS sg13_lv_nmos m=1 w=0.42u l=0.50u ng=1
MNB na D1 VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.50u ng=1
MPA KICKB A2 VDD VDD sg13_lv_pmos m=1 w=0.79u l=0.50u ng=1
MPB KICKB D1 VDD VDD sg13_lv_pmos m=1 w=0.79u l=0.50u ng=1
MN3 A3 A2 VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.50u ng=1
MP3 A3 A2 VDD VDD sg13_lv_pmos m=1 w=0.79u l=0.50u ng=1
MH PH A3 VSS VSS sg13_lv_nmos m=1 w=2.00u l=0.50u ng=1
MK PH KICKB VDD VDD sg13_lv_pmos m=1 w=4.00u l=0.50u ng=1
.ENDS
