# ecrl_and2_x1

ECRL AND2/NAND2 (Y = A & B). Function: **Y = A & B** (and Y_N its complement).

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
| typ | 1 | 0 | 2.090 | 1.2000 | 0.0087 | 200.009 | 0.4 |
| typ | 3 | 0 | 3.114 | 1.1999 | 0.0095 | 66.676 | 1.2 |
| typ | 10 | 0 | 4.033 | 1.1996 | 0.0116 | 20.009 | 10.2 |
| typ | 10 | 50 | 14.841 | 1.1950 | 0.0015 | 20.123 | 340.5 |
| slow | 1 | 0 | 1.391 | 1.0799 | 0.0116 | 200.014 | 0.7 |
| slow | 3 | 0 | 1.691 | 1.0798 | 0.0106 | 66.680 | 2.2 |
| slow | 10 | 0 | 2.450 | 1.0795 | 0.0119 | 20.014 | 120.0 |
| slow | 10 | 50 | 14.331 | 1.0733 | 0.0015 | 20.186 | 334.5 |
| fast | 1 | 0 | 2.981 | 1.3200 | 0.0089 | 200.006 | 0.2 |
| fast | 3 | 0 | 4.040 | 1.3199 | 0.0091 | 66.672 | 0.6 |
| fast | 10 | 0 | 4.576 | 1.3197 | 0.0096 | 20.006 | 1.9 |
| fast | 10 | 50 | 14.769 | 1.3163 | 0.0014 | 20.080 | 247.8 |
| sf | 1 | 0 | 3.654 | 1.2000 | 0.0130 | 200.008 | 0.3 |
| sf | 3 | 0 | 5.027 | 1.1999 | 0.0131 | 66.675 | 0.8 |
| sf | 10 | 0 | 5.807 | 1.1996 | 0.0141 | 20.008 | 2.9 |
| sf | 10 | 50 | 13.807 | 1.1955 | 0.0014 | 20.110 | 303.8 |
| fs | 1 | 0 | 1.418 | 1.2000 | 0.0080 | 200.010 | 0.6 |
| fs | 3 | 0 | 2.110 | 1.1999 | 0.0090 | 66.676 | 1.8 |
| fs | 10 | 0 | 2.955 | 1.1996 | 0.0102 | 20.010 | 110.7 |
| fs | 10 | 50 | 15.960 | 1.1946 | 0.0012 | 20.134 | 359.2 |

Netlist: Magic 8.3.629 ext2spice cthresh 0 C only; models pre_layout=0.

![energy per cycle](ecrl_and2_x1_energy.png)
![waveforms](ecrl_and2_x1_waves.png)

## Schematic (cdl/ecrl_and2_x1.cdl)

```
.SUBCKT ecrl_and2_x1 A A_N B B_N Y Y_N PC VSS VDD
MP1 Y_N Y PC VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MP2 Y Y_N PC VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MN1 N1 A VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN2 Y_N B N1 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN3 Y A_N VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN4 Y B_N VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
.ENDS
```
