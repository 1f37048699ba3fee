* pcg_drv -- 90-degree shifter driver of the four-phase power-clock generator (issue 4).
* Hand-written schematic (never extracted).
*
* Circuit: one CMOS inverter. IN is the next phase line PC(k+1), OUT drives the external inductor L
* into phase line PC(k) (bargagli-stoffi_resonant-90deg-shifter-generator.txt lines 38, 66).
* pMOS W/L is ten times the nMOS W/L as in the source design (line 66: it lowers the channel loss
* of the pull-up, which carries the inductor current while the line sits clamped at VDD).
*
* Sizes (sg13_lv, 1.2 V; chosen by flow/pcg/sweep.py, reports/generator.md and generator-sweep.csv):
*   MN1 W/L = 0.30/0.13 um (W/L 2.3), MP1 W/L = 3.00/0.13 um (W/L 23.1, ten times).
*   Currents: the driver carries the inductor current, about 30 uA peak in the ring (set by the tank,
*   VDD/sqrt(L/Ce), not by the driver), through about 2.5 kOhm (MN1) / 0.7 kOhm (MP1) on-resistance
*   at |Vgs| = 1.2 V, 50 mV Vds. At its DC point (IN = OUT = 0.70 V) it draws about 12 uA straight
*   through (Vtn + |Vtp| = 0.88 V < VDD): that crossover current is why it is not wider.
*   Minimum L because sg13_lv thresholds fall with L (halo implants: Vtn 0.46 V at 0.13 um, 0.29 V at
*   0.5 um), and a higher threshold shortens the crossover window; longer or wider drivers lost
*   efficiency in the sweep, narrower ones too (channel loss).
*   Layout: MN1 one finger; MP1 two fingers of 1.50 um (ng=2 when drawn; W total unchanged).
*   Layout as drawn (src/cells/cmos.rs, docs/cmos.md): single-height CoreSite row cell, 4.80 x 3.78
*   um, its own ties like a kit cell. The 1.50 um PMOS fingers need the NWell deeper than the row's
*   standard edge, so a deeper well is drawn around them only, and an empty column pair at each end
*   keeps it NW.b / 2 inside the cell (two drivers one site apart leave no NWell notch).
.SUBCKT pcg_drv IN OUT VDD VSS
*.PININFO IN:I OUT:O VDD:B VSS:B
MN1 OUT IN VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MP1 OUT IN VDD VDD sg13_lv_pmos m=1 w=3.00u l=0.13u ng=1
.ENDS
