# ecrl_or2_x1

ECRL OR2/NOR2 (Y = A | B). Function: **Y = A | B** (and Y_N its complement).

Family ECRL; 5.28 x 7.56 um (11 sites of the double-height AdbSite), area 39.92 um2, 6 transistors. Layout: docs/cells.md; bench and definitions: docs/characterisation.md.

## Pins

| pin | direction | role |
|---|---|---|
| A | input | input, true rail |
| A_N | input | input, complement rail of A |
| B | input | input, true rail |
| B_N | input | input, complement rail of B |
| Y | output | output, true rail |
| Y_N | output | output, complement rail |
| PC | inout | power clock (the cell's supply; one of the four phases) |
| VSS | inout | ground (outer rails) |
| VDD | inout | N-well bias only (middle rail); no current is drawn from it |

## Characterisation

| corner | f (MHz) | extra load (fF) | energy per cycle (fJ) | high rail, min in hold (V) | low rail, max in hold (V) | evaluate-to-hold delay (ns) | lag at mid-ramp (mV) |
|---|---|---|---|---|---|---|---|
| typ | 1 | 0 | 1.436 | 1.2000 | 0.0075 | 200.009 | 0.4 |
| typ | 3 | 0 | 2.090 | 1.1999 | 0.0091 | 66.675 | 1.1 |
| typ | 10 | 0 | 2.963 | 1.1996 | 0.0112 | 20.009 | 13.0 |
| typ | 10 | 50 | 14.719 | 1.1949 | 0.0015 | 20.123 | 339.9 |
| slow | 1 | 0 | 1.209 | 1.0799 | 0.0104 | 200.013 | 0.7 |
| slow | 3 | 0 | 1.332 | 1.0798 | 0.0102 | 66.680 | 2.1 |
| slow | 10 | 0 | 1.904 | 1.0794 | 0.0114 | 20.013 | 125.3 |
| slow | 10 | 50 | 14.259 | 1.0733 | 0.0015 | 20.185 | 333.0 |
| fast | 1 | 0 | 1.871 | 1.3200 | 0.0056 | 200.006 | 0.2 |
| fast | 3 | 0 | 2.589 | 1.3199 | 0.0064 | 66.672 | 0.6 |
| fast | 10 | 0 | 3.285 | 1.3197 | 0.0081 | 20.006 | 1.9 |
| fast | 10 | 50 | 14.586 | 1.3163 | 0.0014 | 20.080 | 247.7 |
| sf | 1 | 0 | 2.247 | 1.2000 | 0.0125 | 200.008 | 0.3 |
| sf | 3 | 0 | 3.243 | 1.1999 | 0.0125 | 66.674 | 0.8 |
| sf | 10 | 0 | 4.253 | 1.1996 | 0.0135 | 20.008 | 2.8 |
| sf | 10 | 50 | 13.695 | 1.1955 | 0.0014 | 20.110 | 303.6 |
| fs | 1 | 0 | 1.100 | 1.2000 | 0.0058 | 200.010 | 0.6 |
| fs | 3 | 0 | 1.527 | 1.1999 | 0.0054 | 66.676 | 1.7 |
| fs | 10 | 0 | 2.226 | 1.1995 | 0.0052 | 20.009 | 119.4 |
| fs | 10 | 50 | 15.830 | 1.1945 | 0.0012 | 20.134 | 358.2 |

Netlist: Magic 8.3.629 ext2spice cthresh 0 C only; models pre_layout=0.

![energy per cycle](ecrl_or2_x1_energy.png)
![waveforms](ecrl_or2_x1_waves.png)

## Schematic (cdl/ecrl_or2_x1.cdl)

```
.SUBCKT ecrl_or2_x1 A A_N B B_N Y Y_N PC VSS VDD
MP1 Y_N Y PC VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MP2 Y Y_N PC VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MN1 Y_N A VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN2 Y_N B VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN3 N1 A_N VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN4 Y B_N N1 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
.ENDS
```
