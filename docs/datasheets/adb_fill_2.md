# adb_fill_2

double-height filler, 2 sites.

0.96 x 7.56 um (2 sites of the double-height AdbSite), area 7.26 um2, 0 transistors. Layout: docs/cells.md.

## Pins

| pin | direction | role |
|---|---|---|
| VSS | inout | ground (outer rails) |
| VDD | inout | N-well bias only (middle rail); no current is drawn from it |

## DC test

VDD at the corner's supply (well on it), VSS, substrate and phase tracks at 0; capacitance VDD-VSS small-signal at 1 MHz. Limits and method: docs/characterisation.md.

| corner | leakage VDD to VSS (pA) | capacitance VDD-VSS (fF) |
|---|---|---|
| typ | 0.000 | 0.12 |
| slow | 0.000 | 0.12 |
| fast | 0.000 | 0.12 |
| sf | 0.000 | 0.12 |
| fs | 0.000 | 0.12 |

Netlist: Magic 8.3.629 ext2spice cthresh 0 C only; models pre_layout=0.

## Schematic (cdl/adb_fill_2.cdl)

```
.SUBCKT adb_fill_2 VSS VDD
.ENDS
```
