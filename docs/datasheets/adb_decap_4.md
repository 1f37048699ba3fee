# adb_decap_4

double-height decoupling VDD-VSS, 4 sites.

1.92 x 7.56 um (4 sites of the double-height AdbSite), area 14.52 um2, 2 transistors. Layout: docs/cells.md.

## Pins

| pin | direction | role |
|---|---|---|
| VSS | inout | ground (outer rails) |
| VDD | inout | N-well bias only (middle rail); no current is drawn from it |

## DC test

VDD at the corner's supply (well on it), VSS, substrate and phase tracks at 0; capacitance VDD-VSS small-signal at 1 MHz. Limits and method: docs/characterisation.md.

| corner | leakage VDD to VSS (pA) | capacitance VDD-VSS (fF) |
|---|---|---|
| typ | 727.990 | 24.99 |
| slow | 188.398 | 23.71 |
| fast | 2690.780 | 26.11 |
| sf | 431.493 | 24.79 |
| fs | 1342.080 | 25.20 |

Netlist: Magic 8.3.629 ext2spice cthresh 0 C only; models pre_layout=0.

## Schematic (cdl/adb_decap_4.cdl)

```
.SUBCKT adb_decap_4 VSS VDD
MP1 VDD VSS VDD VDD sg13_lv_pmos m=1 w=1.00u l=0.62u ng=1
MN1 VSS VDD VSS VSS sg13_lv_nmos m=1 w=2.21u l=0.62u ng=1
.ENDS
```
