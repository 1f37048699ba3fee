* adb_decap_4 -- double-height decoupling capacitor between VDD and VSS, 4 sites. Hand-written.
* VDD is only the N-well bias in this library (no cell draws current from it), so the decap mostly
* steadies the well against the power clocks' capacitive coupling through the PMOS junctions.
* MOS capacitors with long gates (L = 0.62 um: all the cell width leaves after the source/drain
* contacts) for the most capacitance per area at 1.2 V:
*   MP1  PMOS in the latch PMOS zone, gate on VSS, source/drain and bulk on VDD, W = 1.00 um
*   MN1  NMOS in the upper half, gate on VDD, source/drain and bulk on VSS, W = 2.21 um
.SUBCKT adb_decap_4 VSS VDD
*.PININFO VSS:B VDD:B
MP1 VDD VSS VDD VDD sg13_lv_pmos m=1 w=1.00u l=0.62u ng=1
MN1 VSS VDD VSS VSS sg13_lv_nmos m=1 w=2.21u l=0.62u ng=1
.ENDS
