# pfal_and2_x1

PFAL AND2/NAND2 (Y = A & B). Function: **Y = A & B** (and Y_N its complement).

Family PFAL; 5.28 x 7.56 um (11 sites of the double-height AdbSite), area 39.92 um2, 8 transistors. Layout: docs/cells.md; bench and definitions: docs/characterisation.md.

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
| typ | 1 | 0 | 0.653 | 1.1999 | 0.0000 | 200.014 | 0.3 |
| typ | 3 | 0 | 0.693 | 1.1998 | 0.0001 | 66.681 | 1.0 |
| typ | 10 | 0 | 0.780 | 1.1994 | 0.0002 | 20.014 | 3.5 |
| typ | 10 | 50 | 9.662 | 1.1948 | 0.0002 | 20.128 | 41.9 |
| slow | 1 | 0 | 0.914 | 1.0799 | 0.0000 | 200.022 | 0.7 |
| slow | 3 | 0 | 0.720 | 1.0798 | 0.0001 | 66.688 | 2.1 |
| slow | 10 | 0 | 0.743 | 1.0792 | 0.0003 | 20.022 | 11.6 |
| slow | 10 | 50 | 10.119 | 1.0731 | 0.0003 | 20.194 | 65.3 |
| fast | 1 | 0 | 0.745 | 1.3200 | 0.0000 | 200.009 | 0.2 |
| fast | 3 | 0 | 0.757 | 1.3199 | 0.0000 | 66.676 | 0.5 |
| fast | 10 | 0 | 0.818 | 1.3196 | 0.0002 | 20.009 | 1.7 |
| fast | 10 | 50 | 9.254 | 1.3162 | 0.0002 | 20.084 | 23.1 |
| sf | 1 | 0 | 0.655 | 1.1999 | 0.0000 | 200.013 | 0.3 |
| sf | 3 | 0 | 0.677 | 1.1998 | 0.0001 | 66.679 | 0.9 |
| sf | 10 | 0 | 0.763 | 1.1995 | 0.0002 | 20.013 | 3.4 |
| sf | 10 | 50 | 8.752 | 1.1953 | 0.0002 | 20.115 | 45.8 |
| fs | 1 | 0 | 0.658 | 1.1999 | 0.0000 | 200.016 | 0.4 |
| fs | 3 | 0 | 0.683 | 1.1998 | 0.0001 | 66.682 | 1.1 |
| fs | 10 | 0 | 0.757 | 1.1994 | 0.0002 | 20.016 | 3.7 |
| fs | 10 | 50 | 11.010 | 1.1944 | 0.0002 | 20.140 | 37.2 |

Netlist: Magic 8.3.629 ext2spice cthresh 0 C only; models pre_layout=0.

![energy per cycle](pfal_and2_x1_energy.png)
![waveforms](pfal_and2_x1_waves.png)

## Schematic (cdl/pfal_and2_x1.cdl)

```
.SUBCKT pfal_and2_x1 A A_N B B_N Y Y_N PC VSS VDD
MN1 Y_N Y VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MN2 Y Y_N VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MP1 Y_N Y PC VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MP2 Y Y_N PC VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MN3 Y_N A_N PC VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN4 Y_N B_N PC VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN5 N1 A PC VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN6 Y B N1 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
.ENDS
```
