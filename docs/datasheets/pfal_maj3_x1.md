# pfal_maj3_x1

PFAL majority / full-adder carry (Y = A & B | A & C | B & C). Function: **Y = A & B | A & C | B & C** (and Y_N its complement).

Family PFAL; 9.60 x 7.56 um (20 sites of the double-height AdbSite), area 72.58 um2, 16 transistors. Layout: docs/cells.md; bench and definitions: docs/characterisation.md.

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
| typ | 1 | 0 | 3.913 | 1.1999 | 0.0000 | 200.016 | 0.5 |
| typ | 3 | 0 | 3.929 | 1.1998 | 0.0001 | 66.683 | 1.6 |
| typ | 10 | 0 | 3.980 | 1.1993 | 0.0002 | 20.016 | 6.0 |
| typ | 10 | 50 | 13.180 | 1.1947 | 0.0002 | 20.130 | 56.0 |
| slow | 1 | 0 | 3.466 | 1.0799 | 0.0000 | 200.024 | 1.0 |
| slow | 3 | 0 | 3.227 | 1.0797 | 0.0001 | 66.691 | 3.2 |
| slow | 10 | 0 | 3.229 | 1.0791 | 0.0003 | 20.024 | 25.8 |
| slow | 10 | 50 | 13.434 | 1.0729 | 0.0003 | 20.197 | 83.5 |
| fast | 1 | 0 | 5.067 | 1.3199 | 0.0000 | 200.010 | 0.3 |
| fast | 3 | 0 | 5.024 | 1.3199 | 0.0000 | 66.677 | 0.8 |
| fast | 10 | 0 | 4.969 | 1.3195 | 0.0002 | 20.010 | 2.7 |
| fast | 10 | 50 | 13.364 | 1.3161 | 0.0002 | 20.085 | 31.2 |
| sf | 1 | 0 | 3.700 | 1.1999 | 0.0000 | 200.014 | 0.5 |
| sf | 3 | 0 | 3.686 | 1.1998 | 0.0001 | 66.681 | 1.4 |
| sf | 10 | 0 | 3.747 | 1.1994 | 0.0002 | 20.014 | 11.7 |
| sf | 10 | 50 | 12.166 | 1.1952 | 0.0002 | 20.116 | 59.1 |
| fs | 1 | 0 | 4.464 | 1.1999 | 0.0000 | 200.017 | 0.6 |
| fs | 3 | 0 | 4.430 | 1.1998 | 0.0001 | 66.684 | 1.9 |
| fs | 10 | 0 | 4.379 | 1.1993 | 0.0002 | 20.017 | 6.4 |
| fs | 10 | 50 | 15.154 | 1.1942 | 0.0002 | 20.142 | 52.4 |

Netlist: Magic 8.3.629 ext2spice cthresh 0 C only; models pre_layout=0.

![energy per cycle](pfal_maj3_x1_energy.png)
![waveforms](pfal_maj3_x1_waves.png)

## Schematic (cdl/pfal_maj3_x1.cdl)

```
.SUBCKT pfal_maj3_x1 A A_N B B_N C C_N Y Y_N PC VSS VDD
MN1 Y_N Y VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MN2 Y Y_N VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MP1 Y_N Y PC VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MP2 Y Y_N PC VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MN3 N1 A_N PC VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN4 Y_N B_N N1 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN5 N2 A_N PC VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN6 Y_N C_N N2 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN7 N3 C_N PC VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN8 Y_N B_N N3 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN9 N4 A PC VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN10 Y B N4 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN11 N5 A PC VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN12 Y C N5 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN13 N6 C PC VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN14 Y B N6 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
.ENDS
```
