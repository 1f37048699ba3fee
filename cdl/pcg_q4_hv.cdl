* pcg_q4_hv -- core of the four-phase LC power-clock generator (issue 13 item 2). Hand-written
* schematic (never extracted; the drawn cell is checked against it by flow/extract/extract.py --check;
* what its extraction measures beside this CDL: reports/generator.md, "pcg_q4_hv drawn", sweep_q4.py S11).
*
* Circuit: two differential LC tanks made by external inductors, one from PC0 to PC2 and one from PC1
* to PC3 (each with its ESR and 0.5 pF of pad per line), the four phases' loads to VSS. Line k is driven
* by one thick-oxide CMOS inverter (MNkA+MNkB / MPkA+MPkB) whose input is gate node Gk:
*   RBk  rhigh from PC(k+2) to Gk: the cross-coupled drive of pcg_x2_hv (Gk follows the opposite line,
*        so PC0/PC2 and PC1/PC3 are each a cross-coupled pair that switches a line to a rail only when
*        the line is already near it: the drive follows the load, no window rail, bias or reference);
*        it also sets Gk's DC (no DC loop through the four inverters, which would latch).
*   CQk  cap_cmim from PC(k+3) into Gk: through RBk it adds b = 2 pi f CQ RB (about 0.045 at 4.7 MHz)
*        of PC(k+3) led by 90 degrees. In the wanted rotation (PC(k+1) lags PC(k) by 90 degrees, so
*        PC(k+3) leads it by 90) that lead of PC(k+3) is in phase with PC(k+2) and strengthens the drive;
*        in the reverse rotation it opposes it. The quadrature and its direction come from the gates:
*        no current path is added from a rail to a line (the four coupling inverters of the Q4 exploration,
*        which burn I x V in their channels, are not needed).
*   Start: one pcg_start on PC0 (without it the symmetric tanks stay at their DC point in a simulation);
*        tank B starts from tank A through CQ, in the wanted rotation. From the reverse rotation (an
*        initial condition) the generator turned into the wanted one (flow/pcg/sweep_q4.py stage S2).
*   MDHk/MDKk (k = 1..3): copies of pcg_start's output devices (MH lv nMOS 2.00/0.50 um, MK lv pMOS
*        4.00/0.50 um), held off, on PC1, PC2 and PC3, so that every line carries the same junction and
*        overlap capacitance and leakage. The lock is weak by design (it costs little), so the few fF
*        pcg_start adds to PC0 alone detuned tank A against tank B enough to hold the quadrature 8.5 (typ),
*        16.6 (slow) and 4.5 (fast) degrees off (sweep stage S10: this CDL without them, 40 us); with the
*        copies, within 0.1 degree (S8).
* Sizes (flow/pcg/sweep_q4.py, reports/generator-q4-sweep.csv):
*   MNk/MPk hv 0.30/0.45 um, L 0.90 um: the weakest inverter that still starts and holds the swing at
*        slow (L 1.35 um did not start at slow; 0.41/0.59 um lost about 3 points to crossover and channel
*        loss). At slow the swing still tops at 0.99 V of 1.08 V (Q_L 40): weaker would lose the rails.
*        Each device is written as the layout draws it: two series fingers of L 0.45 um (MNkA/MNkB
*        through internal node nk, MPkA/MPkB through pk), the same width, 0.90 um of channel in all.
*        One gate of 0.90 um does not fit between two node columns 0.48 um apart (one gate there holds
*        at most about 0.58 um); pcg_x2_hv draws its 0.90 um the same way. Two fingers are not one long
*        device in the model (a source/drain diffusion and its junctions in the middle, and two short
*        channels drive more than one long one): at typ, 2.2 mH, Q_L 40 the fingers measured 42.31 % against
*        43.43 % for one 0.90 um gate (the swing 1.180 against 1.165 V, the active loss 0.767 against
*        0.694 uW); slow 46.60 against 45.36 %, fast 31.27 against 34.28 %. The sweep (sweep_q4.py, dev
*        "cell") runs this CDL, so the cell's figures in reports/generator.md are the fingers'.
*   RBk  0.5 x 50.74 um rhigh, about 150 kOhm (kit model): small against 1/(2 pi f C) of Gk (CQ, the
*        gate and the rhigh's own parasitic, under 20 fF), so the drive lags by a few degrees only. At the
*        same lead b, 300 kOhm with 5 fF measured 42.92 % (the longer rhigh's parasitic delays the drive:
*        44.11 % with an ideal resistor) and 75 kOhm with 20 fF 43.02 %, against 43.43 % with 150 kOhm and
*        10 fF (all three with one 0.90 um gate per device, S0/S1; this cell's two fingers: 42.31 %, S3).
*   CQk  2.78 x 2.30 um cap_cmim (the plate as the cell draws it; the sweeps' 2.53 x 2.53 um square has
*        the same capacitance within 0.1 %: 10.00 against 10.01 fF by the kit's area and edge figures),
*        about 10 fF: the lock. 6 fF measured 1 point better at nominal parts
*        and holds the quadrature less tightly; 20 fF holds it tighter and costs about 3 points. None of
*        them holds it against a 2 % difference of the two inductors (reports/generator.md).
*   Substrate pin of the rhigh resistors: VSS. Every external node (PC0..PC3) is a pad with an
*   inductor; the generator needs one pcg_start instance on PC0 beside this cell.
* Tuning (issue 22): the lead network holds the quadrature only while the two tanks ring within about
*   0.5 % of one frequency; catalogue inductors (+-10 %) need the tanks tuned, not pulled. One
*   pcg_q4_trim per tank (cdl/pcg_q4_trim.cdl: a 6-bit switched cap_cmim bank, P/N on PC0/PC2 and on
*   PC1/PC3), its code set once on the bench by the search of flow/pcg/trim_q4.py, adds to the faster
*   tank the capacitance it lacks (reports/generator.md, "Quadrature with catalogue inductors").
.SUBCKT pcg_q4_hv PC0 PC1 PC2 PC3 VDD VSS
*.PININFO PC0:B PC1:B PC2:B PC3:B VDD:B VSS:B
MN0A PC0 G0 n0 VSS sg13_hv_nmos m=1 w=0.30u l=0.45u ng=1
MN0B n0 G0 VSS VSS sg13_hv_nmos m=1 w=0.30u l=0.45u ng=1
MP0A PC0 G0 p0 VDD sg13_hv_pmos m=1 w=0.45u l=0.45u ng=1
MP0B p0 G0 VDD VDD sg13_hv_pmos m=1 w=0.45u l=0.45u ng=1
RB0 PC2 G0 VSS rhigh m=1 w=0.5u l=50.74u
CQ0 PC3 G0 cap_cmim m=1 w=2.78u l=2.30u
MN1A PC1 G1 n1 VSS sg13_hv_nmos m=1 w=0.30u l=0.45u ng=1
MN1B n1 G1 VSS VSS sg13_hv_nmos m=1 w=0.30u l=0.45u ng=1
MP1A PC1 G1 p1 VDD sg13_hv_pmos m=1 w=0.45u l=0.45u ng=1
MP1B p1 G1 VDD VDD sg13_hv_pmos m=1 w=0.45u l=0.45u ng=1
RB1 PC3 G1 VSS rhigh m=1 w=0.5u l=50.74u
CQ1 PC0 G1 cap_cmim m=1 w=2.78u l=2.30u
MN2A PC2 G2 n2 VSS sg13_hv_nmos m=1 w=0.30u l=0.45u ng=1
MN2B n2 G2 VSS VSS sg13_hv_nmos m=1 w=0.30u l=0.45u ng=1
MP2A PC2 G2 p2 VDD sg13_hv_pmos m=1 w=0.45u l=0.45u ng=1
MP2B p2 G2 VDD VDD sg13_hv_pmos m=1 w=0.45u l=0.45u ng=1
RB2 PC0 G2 VSS rhigh m=1 w=0.5u l=50.74u
CQ2 PC1 G2 cap_cmim m=1 w=2.78u l=2.30u
MN3A PC3 G3 n3 VSS sg13_hv_nmos m=1 w=0.30u l=0.45u ng=1
MN3B n3 G3 VSS VSS sg13_hv_nmos m=1 w=0.30u l=0.45u ng=1
MP3A PC3 G3 p3 VDD sg13_hv_pmos m=1 w=0.45u l=0.45u ng=1
MP3B p3 G3 VDD VDD sg13_hv_pmos m=1 w=0.45u l=0.45u ng=1
RB3 PC1 G3 VSS rhigh m=1 w=0.5u l=50.74u
CQ3 PC2 G3 cap_cmim m=1 w=2.78u l=2.30u
MDH1 PC1 VSS VSS VSS sg13_lv_nmos m=1 w=2.00u l=0.50u ng=1
MDK1 PC1 VDD VDD VDD sg13_lv_pmos m=1 w=4.00u l=0.50u ng=1
MDH2 PC2 VSS VSS VSS sg13_lv_nmos m=1 w=2.00u l=0.50u ng=1
MDK2 PC2 VDD VDD VDD sg13_lv_pmos m=1 w=4.00u l=0.50u ng=1
MDH3 PC3 VSS VSS VSS sg13_lv_nmos m=1 w=2.00u l=0.50u ng=1
MDK3 PC3 VDD VDD VDD sg13_lv_pmos m=1 w=4.00u l=0.50u ng=1
.ENDS
