* pcg_clamp_ref -- amplitude clamp of one phase line with gates biased by two references (issue 4).
* Hand-written schematic (never extracted).
*
* Circuit: MP1 between PH and VDD, MN1 between PH and VSS, as in pcg_clamp_gs, but the gates sit on
* VREFP and VREFN instead of the rails. With VREFP = VDD - 0.20 V and VREFN = VSS + 0.15 V the gate
* already has 0.20 / 0.15 V of the ~0.42 / 0.46 V threshold, so the clamp conducts at a smaller
* overshoot and returns the charge to VDD / VSS. The references carry gate current only (no DC
* load), so a divider or replica can make them. The paper's second variant (line 97) puts the
* sources of low-VT devices on its references (1.3 / 0.5 V at 1.8 V); that reading sends the clamp
* current into the references, and measured worse here (generator-sweep.csv, stage S3c).
*
* Sizes (sg13_lv, 1.2 V; chosen by flow/pcg/sweep.py, reports/generator.md):
*   MP1, MN1 W/L = 16.00/0.13 um. Same currents as pcg_clamp_gs (about 30 uA peak, 35 uA asked within
*   0.3 V beyond each rail). The bias trades standing current inside the rails (subthreshold,
*   VDD -> PH -> VSS) against overshoot: the DC test keeps it under VDD/(2 Re) at typ and slow;
*   MN1 gets the smaller offset because its leakage at Vds ~ VDD is the larger (measured).
*   32 um was swept too and measured lower efficiency.
*   Layout: each device 8 fingers of 2.00 um.
*   Layout as drawn (src/cells/cmos.rs, docs/cmos.md): a single-height CoreSite row cell, 20.16 x
*   3.78 um, with its own ties; a 3.78 um row holds 0.80 um devices with the gate-contact channel
*   between them, so each device is 20 fingers of 0.80 um (W total 16.00 um unchanged; the kit's
*   LVS combines the parallel fingers), node columns alternating rail and PH, PH joined in Metal1.
.SUBCKT pcg_clamp_ref PH VREFP VREFN VDD VSS
*.PININFO PH:B VREFP:I VREFN:I VDD:B VSS:B
MP1 PH VREFP VDD VDD sg13_lv_pmos m=1 w=16.00u l=0.13u ng=1
MN1 PH VREFN VSS VSS sg13_lv_nmos m=1 w=16.00u l=0.13u ng=1
.ENDS
