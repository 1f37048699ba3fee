# adb_decap_8

double-height decoupling VDD-VSS, 8 sites.

3.84 x 7.56 um (8 sites of the double-height AdbSite), area 29.03 um2, 2 transistors. Layout: docs/cells.md.

## Pins

| pin | direction | role |
|---|---|---|
| VSS | inout | ground (outer rails) |
| VDD | inout | N-well bias only (middle rail); no current is drawn from it |

## DC test

VDD at the corner's supply (well on it), VSS, substrate and phase tracks at 0; capacitance VDD-VSS small-signal at 1 MHz. Limits and method: docs/characterisation.md.

| corner | leakage VDD to VSS (pA) | capacitance VDD-VSS (fF) |
|---|---|---|
| typ | 2692.510 | 103.18 |
| slow | 730.861 | 97.80 |
| fast | 9588.900 | 107.88 |
| sf | 1616.900 | 102.32 |
| fs | 4909.410 | 104.08 |

Netlist: Magic 8.3.629 ext2spice cthresh 0 C only; models pre_layout=0.

## Schematic (cdl/adb_decap_8.cdl)

```
.SUBCKT adb_decap_8 VSS VDD
MP1 VDD VSS VDD VDD sg13_lv_pmos m=1 w=1.00u l=2.54u ng=1
MN1 VSS VDD VSS VSS sg13_lv_nmos m=1 w=2.21u l=2.54u ng=1
.ENDS
```
