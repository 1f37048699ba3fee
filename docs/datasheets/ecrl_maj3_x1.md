# ecrl_maj3_x1

ECRL majority / full-adder carry (Y = A & B | A & C | B & C). Function: **Y = A & B | A & C | B & C** (and Y_N its complement).

Family ECRL; 9.60 x 7.56 um (20 sites of the double-height AdbSite), area 72.58 um2, 14 transistors. Layout: docs/cells.md; bench and definitions: docs/characterisation.md.

## Pins

| pin | direction | role |
|---|---|---|
| A | input | input, true rail |
| A_N | input | input, complement rail of A |
| B | input | input, true rail |
| B_N | input | input, complement rail of B |
| C | input | input, true rail |
| C_N | input | input, complement rail of C |
| Y | output | output, true rail |
| Y_N | output | output, complement rail |
| PC | inout | power clock (the cell's supply; one of the four phases) |
| VSS | inout | ground (outer rails) |
| VDD | inout | N-well bias only (middle rail); no current is drawn from it |

## Characterisation

| corner | f (MHz) | extra load (fF) | energy per cycle (fJ) | high rail, min in hold (V) | low rail, max in hold (V) | evaluate-to-hold delay (ns) | lag at mid-ramp (mV) |
|---|---|---|---|---|---|---|---|
| typ | 1 | 0 | 2.495 | 1.1999 | 0.0056 | 200.012 | 0.6 |
| typ | 3 | 0 | 3.281 | 1.1998 | 0.0063 | 66.679 | 1.8 |
| typ | 10 | 0 | 4.128 | 1.1994 | 0.0070 | 20.012 | 55.0 |
| typ | 10 | 50 | 15.779 | 1.1948 | 0.0010 | 20.126 | 340.9 |
| slow | 1 | 0 | 1.979 | 1.0799 | 0.0073 | 200.019 | 1.1 |
| slow | 3 | 0 | 2.219 | 1.0798 | 0.0058 | 66.685 | 3.6 |
| slow | 10 | 0 | 2.901 | 1.0793 | 0.0054 | 20.018 | 183.8 |
| slow | 10 | 50 | 15.302 | 1.0731 | 0.0009 | 20.191 | 332.4 |
| fast | 1 | 0 | 3.163 | 1.3200 | 0.0044 | 200.008 | 0.3 |
| fast | 3 | 0 | 3.901 | 1.3199 | 0.0051 | 66.675 | 0.9 |
| fast | 10 | 0 | 4.476 | 1.3196 | 0.0062 | 20.008 | 3.0 |
| fast | 10 | 50 | 15.651 | 1.3162 | 0.0006 | 20.083 | 252.4 |
| sf | 1 | 0 | 3.496 | 1.2000 | 0.0042 | 200.011 | 0.4 |
| sf | 3 | 0 | 4.509 | 1.1999 | 0.0035 | 66.677 | 1.3 |
| sf | 10 | 0 | 5.303 | 1.1995 | 0.0034 | 20.011 | 5.6 |
| sf | 10 | 50 | 14.779 | 1.1954 | 0.0010 | 20.112 | 307.0 |
| fs | 1 | 0 | 2.059 | 1.1999 | 0.0015 | 200.013 | 0.9 |
| fs | 3 | 0 | 2.625 | 1.1998 | 0.0021 | 66.680 | 2.9 |
| fs | 10 | 0 | 3.360 | 1.1994 | 0.0030 | 20.013 | 176.4 |
| fs | 10 | 50 | 16.852 | 1.1944 | 0.0010 | 20.138 | 356.5 |

Netlist: Magic 8.3.629 ext2spice cthresh 0 C only; models pre_layout=0.

![energy per cycle](ecrl_maj3_x1_energy.png)
![waveforms](ecrl_maj3_x1_waves.png)

## Schematic (cdl/ecrl_maj3_x1.cdl)

```
.SUBCKT ecrl_maj3_x1 A A_N B B_N C C_N Y Y_N PC VSS VDD
MP1 Y_N Y PC VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MP2 Y Y_N PC VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MN1 N1 A VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN2 Y_N B N1 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN3 N2 A VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN4 Y_N C N2 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN5 N3 C VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN6 Y_N B N3 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN7 N4 A_N VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN8 Y B_N N4 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN9 N5 A_N VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN10 Y C_N N5 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN11 N6 C_N VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN12 Y B_N N6 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
.ENDS
```
