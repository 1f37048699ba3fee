* pcg_q4_trim -- trim of one LC tank of pcg_q4_hv (issue 22): a 6-bit switched cap_cmim bank on the
* tank's two lines. Hand-written schematic (never extracted).
*
* Why: pcg_q4_hv holds its two tanks 90 degrees apart only while their resonances match to about
* 0.5 % (reports/generator.md, "Quadrature with catalogue inductors"); catalogue inductors are +-5..20 %.
* A lock that pulls two detuned tanks into quadrature pays about 2 d times the tank current (d the
* detuning), which for d = 5 % is more than the load takes; a reactive lock cannot hold quadrature at
* all (the two tank modes of a lossless reciprocal network stay standing waves, 0 or 180 degrees apart).
* So the tanks are tuned instead: capacitance is added to the faster tank until both ring at one
* frequency, and pcg_q4_hv's weak lead network only has to hold the residue.
*
* Use: one pcg_q4_trim per tank, P and N on that tank's two lines (PC0/PC2 and PC1/PC3). The code
* T5..T0 (binary, T0 the least bit, VDD = on) is set once on the bench (pins or a register) and held;
* the other tank's code is left at 0 (sign-magnitude: only the faster tank gets capacitance). The
* search a tester follows and its measured result: flow/pcg/trim_q4.py, reports/generator.md.
*
* Circuit: bit i is two cap_cmim of about 5 x 2^i fF, one from P and one from N, each to its own nMOS
* switch to VSS (gate Ti). Switch on: the capacitor sits from the line to VSS (adds 5 x 2^i fF on each
* line, 2.5 x 2^i fF across the tank). Switch off: the capacitor's lower node floats on the switch's
* junction in series. As drawn and extracted (the pcg Liberty, typ) P / N carry 54.3 / 53.6 fF at code
* 0 (the 212 um Metal3 tracks, the floating lower plates and junctions) and 353.9 / 353.2 fF at code
* 63: a fixed load of about 5 % of a line, the same on both tanks when both carry the cell (the tanks
* ring about 2.5 % lower); flow/pcg/trim_q4.py runs this CDL, which leaves the tracks out.
*   CPi / CNi  cap_cmim l = 2.30 um (across the row, as pcg_q4_hv's CQ) and w for 5 x 2^i fF by the kit's
*              area and edge figures (1.5 fF/um2, 0.04 fF/um): 1.365, 2.780, 5.615, 11.280, 22.610,
*              45.275 um (5.00, 10.00, 20.00, 40.00, 80.00, 160.00 fF). w is the side along the row (x)
*              and l the side across it, as the kit's LVS extractor and Magic name a cap_cmim's sides
*              and pcg_q4_hv's CQ lines have them (the model is the same either way round; the first
*              version had w and l the other way, which the kit's LVS, comparing area and perimeter,
*              let pass and flow/extract's --check, comparing w and l, did not). Range 315 fF per line (about
*              29 % of a line of the paper's load with its pad), step 5 fF (0.47 % of the tank's
*              capacitance: half a step leaves about 0.23 %, where the lock holds about +-10 degrees).
*   MSPi/MSNi  sg13_lv_nmos, L 0.13 um, W 0.30, 0.30, 0.60, 1.20, 2.40, 4.80 um (bits 0..5): the
*              on-resistance times the capacitance about equal for bits 1..5, 2 pi f R C under 0.01
*              at 4.7 MHz, so the switches add under 1 % of the bank's reactive power as loss.
*              Drawn as parallel fingers where the row needs it: the row's NMOS holds at most 1.0 um
*              under the standard NWell edge (NW.d), so bit 3 is two fingers of 0.60 um, bits 4 and 5
*              three and six fingers of 0.80 um (the same total W per bit as the schematic's; the
*              first hand-written version had 1.20 um fingers, which no CoreSite row cell holds).
.SUBCKT pcg_q4_trim P N T0 T1 T2 T3 T4 T5 VDD VSS
*.PININFO P:B N:B T0:I T1:I T2:I T3:I T4:I T5:I VDD:B VSS:B
CP0 P sp0 cap_cmim m=1 w=1.365u l=2.30u
CN0 N sn0 cap_cmim m=1 w=1.365u l=2.30u
MSP0 sp0 T0 VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MSN0 sn0 T0 VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
CP1 P sp1 cap_cmim m=1 w=2.780u l=2.30u
CN1 N sn1 cap_cmim m=1 w=2.780u l=2.30u
MSP1 sp1 T1 VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MSN1 sn1 T1 VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
CP2 P sp2 cap_cmim m=1 w=5.615u l=2.30u
CN2 N sn2 cap_cmim m=1 w=5.615u l=2.30u
MSP2 sp2 T2 VSS VSS sg13_lv_nmos m=1 w=0.60u l=0.13u ng=1
MSN2 sn2 T2 VSS VSS sg13_lv_nmos m=1 w=0.60u l=0.13u ng=1
CP3 P sp3 cap_cmim m=1 w=11.280u l=2.30u
CN3 N sn3 cap_cmim m=1 w=11.280u l=2.30u
MSP3A sp3 T3 VSS VSS sg13_lv_nmos m=1 w=0.60u l=0.13u ng=1
MSP3B sp3 T3 VSS VSS sg13_lv_nmos m=1 w=0.60u l=0.13u ng=1
MSN3A sn3 T3 VSS VSS sg13_lv_nmos m=1 w=0.60u l=0.13u ng=1
MSN3B sn3 T3 VSS VSS sg13_lv_nmos m=1 w=0.60u l=0.13u ng=1
CP4 P sp4 cap_cmim m=1 w=22.610u l=2.30u
CN4 N sn4 cap_cmim m=1 w=22.610u l=2.30u
MSP4A sp4 T4 VSS VSS sg13_lv_nmos m=1 w=0.80u l=0.13u ng=1
MSP4B sp4 T4 VSS VSS sg13_lv_nmos m=1 w=0.80u l=0.13u ng=1
MSP4C sp4 T4 VSS VSS sg13_lv_nmos m=1 w=0.80u l=0.13u ng=1
MSN4A sn4 T4 VSS VSS sg13_lv_nmos m=1 w=0.80u l=0.13u ng=1
MSN4B sn4 T4 VSS VSS sg13_lv_nmos m=1 w=0.80u l=0.13u ng=1
MSN4C sn4 T4 VSS VSS sg13_lv_nmos m=1 w=0.80u l=0.13u ng=1
CP5 P sp5 cap_cmim m=1 w=45.275u l=2.30u
CN5 N sn5 cap_cmim m=1 w=45.275u l=2.30u
MSP5A sp5 T5 VSS VSS sg13_lv_nmos m=1 w=0.80u l=0.13u ng=1
MSP5B sp5 T5 VSS VSS sg13_lv_nmos m=1 w=0.80u l=0.13u ng=1
MSP5C sp5 T5 VSS VSS sg13_lv_nmos m=1 w=0.80u l=0.13u ng=1
MSP5D sp5 T5 VSS VSS sg13_lv_nmos m=1 w=0.80u l=0.13u ng=1
MSP5E sp5 T5 VSS VSS sg13_lv_nmos m=1 w=0.80u l=0.13u ng=1
MSP5F sp5 T5 VSS VSS sg13_lv_nmos m=1 w=0.80u l=0.13u ng=1
MSN5A sn5 T5 VSS VSS sg13_lv_nmos m=1 w=0.80u l=0.13u ng=1
MSN5B sn5 T5 VSS VSS sg13_lv_nmos m=1 w=0.80u l=0.13u ng=1
MSN5C sn5 T5 VSS VSS sg13_lv_nmos m=1 w=0.80u l=0.13u ng=1
MSN5D sn5 T5 VSS VSS sg13_lv_nmos m=1 w=0.80u l=0.13u ng=1
MSN5E sn5 T5 VSS VSS sg13_lv_nmos m=1 w=0.80u l=0.13u ng=1
MSN5F sn5 T5 VSS VSS sg13_lv_nmos m=1 w=0.80u l=0.13u ng=1
.ENDS
