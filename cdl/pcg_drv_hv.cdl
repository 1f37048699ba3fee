* pcg_drv_hv -- 90-degree shifter driver of the four-phase power-clock generator with thick-oxide
* (high-VT) devices (issue 13 item 1). Hand-written schematic (never extracted).
*
* Circuit: one CMOS inverter, as pcg_drv (IN = the next phase line PC(k+1), OUT drives the external
* inductor into PC(k)), built from sg13_hv_nmos / sg13_hv_pmos at VDD = 1.2 V. Why: the paper's
* high-VT lever (bargagli-stoffi_resonant-90deg-shifter-generator.txt lines 74-76 and 93: a higher
* threshold gave higher efficiency and robustness). The hv thresholds (about 0.6 V each at 1.2 V)
* add up to about VDD, so the inverter draws almost no crossover current while IN passes through
* mid-swing; pcg_drv's lv pair (0.46 + 0.42 V) draws 12 uA straight through at its DC point.
*
* Sizes (chosen by flow/pcg/sweep_hv.py, reports/generator-hv-sweep.csv, ring with pcg_clamp_ref at
* its references VDD - 0.20 / 0.15 V, typ):
*   MN1 W/L = 6.56/0.45 um (16 fingers of 0.41 um), MP1 W/L = 59.00/0.45 um (100 fingers of 0.59 um).
*   The drawn frame fixes the finger: the ThickGateOx rules (TGO.b from the ties, TGO.e/2 from the
*   row edge, TGO.c around the gates) and NW.c1 / NW.d1 = 0.62 um leave 0.41 um of nMOS and 0.59 um
*   of pMOS per finger in the 3.78 um row; L = 0.45 um is the hv nMOS minimum (Gat.a3) and one
*   poly line serves both rows, so the pMOS has it too (its own minimum is 0.40 um, Gat.a4).
*   Wider is better while the channel loss of the inductor current (~34 uA peak) falls faster than
*   the gate capacitance the driver puts on the previous phase line grows: at typ the sweep measured
*   8.99 % (n 2 / p 100 fingers), 10.68 % (8/100), 10.98 % (16/100), 11.05 % (32/100); 10.93 % (16/64),
*   10.79 % (16/150). 32/100 is within the sweep's 0.1 %-point resolution of 16/100 and twice the
*   nMOS; 150 pMOS fingers lose. Small drivers (n <= 4 with p <= 16, 2 with p <= 64) do not oscillate.
*   The clamp references stay those of the lv ring (one pcg_clamp_ref and one reference pair for both
*   drivers): larger offsets measured up to 0.1 %-point more, but break the clamp's DC limit (standing
*   current inside the rails) at slow.
*   Layout (src/cells/cmos.rs, thick-oxide frame): a single-height CoreSite row cell 98.88 x 3.78 um,
*   its own ties; node columns alternate rail and OUT; the first 16 gate columns hold both devices,
*   the other 84 the pMOS only; one ThickGateOx rectangle over the devices, an empty column pair at
*   each end keeps it TGO.e / 2 inside the cell. The kit's LVS combines the parallel fingers.
.SUBCKT pcg_drv_hv IN OUT VDD VSS
*.PININFO IN:I OUT:O VDD:B VSS:B
MN1 OUT IN VSS VSS sg13_hv_nmos m=1 w=6.56u l=0.45u ng=1
MP1 OUT IN VDD VDD sg13_hv_pmos m=1 w=59.00u l=0.45u ng=1
.ENDS
