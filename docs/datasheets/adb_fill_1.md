# adb_fill_1

double-height filler, 1 site.

0.48 x 7.56 um (1 sites of the double-height AdbSite), area 3.63 um2, 0 transistors. Layout: docs/cells.md.

## Pins

| pin | direction | role |
|---|---|---|
| VSS | inout | ground (outer rails) |
| VDD | inout | N-well bias only (middle rail); no current is drawn from it |

## DC test

VDD at the corner's supply (well on it), VSS, substrate and phase tracks at 0; capacitance VDD-VSS small-signal at 1 MHz. Limits and method: docs/characterisation.md.

| corner | leakage VDD to VSS (pA) | capacitance VDD-VSS (fF) |
|---|---|---|
| typ | 0.000 | 0.08 |
| slow | 0.000 | 0.08 |
| fast | 0.000 | 0.08 |
| sf | 0.000 | 0.08 |
| fs | 0.000 | 0.08 |

Netlist: Magic 8.3.629 ext2spice cthresh 0 C only; models pre_layout=0.

## Schematic (cdl/adb_fill_1.cdl)

```
.SUBCKT adb_fill_1 VSS VDD
.ENDS
```
