# pfal_mux2_x1

PFAL MUX2 (Y = S ? B : A). Function: **Y = S ? B : A** (and Y_N its complement).

Family PFAL; 6.72 x 7.56 um (14 sites of the double-height AdbSite), area 50.80 um2, 12 transistors. Layout: docs/cells.md; bench and definitions: docs/characterisation.md.

## Pins

| pin | direction | role |
|---|---|---|
| A | input | input, true rail |
| A_N | input | input, complement rail of A |
| B | input | input, true rail |
| B_N | input | input, complement rail of B |
| S | input | input, true rail |
| S_N | input | input, complement rail of S |
| Y | output | output, true rail |
| Y_N | output | output, complement rail |
| PC | inout | power clock (the cell's supply; one of the four phases) |
| VSS | inout | ground (outer rails) |
| VDD | inout | N-well bias only (middle rail); no current is drawn from it |

## Characterisation

| corner | f (MHz) | extra load (fF) | energy per cycle (fJ) | high rail, min in hold (V) | low rail, max in hold (V) | evaluate-to-hold delay (ns) | lag at mid-ramp (mV) |
|---|---|---|---|---|---|---|---|
| typ | 1 | 0 | 2.768 | 1.1999 | 0.0000 | 200.014 | 0.5 |
| typ | 3 | 0 | 2.840 | 1.1998 | 0.0001 | 66.681 | 1.5 |
| typ | 10 | 0 | 2.955 | 1.1994 | 0.0002 | 20.014 | 5.2 |
| typ | 10 | 50 | 12.808 | 1.1948 | 0.0002 | 20.129 | 68.8 |
| slow | 1 | 0 | 2.521 | 1.0799 | 0.0000 | 200.022 | 0.9 |
| slow | 3 | 0 | 2.341 | 1.0798 | 0.0001 | 66.688 | 2.9 |
| slow | 10 | 0 | 2.400 | 1.0792 | 0.0003 | 20.022 | 29.6 |
| slow | 10 | 50 | 13.774 | 1.0731 | 0.0003 | 20.194 | 97.5 |
| fast | 1 | 0 | 3.610 | 1.3200 | 0.0000 | 200.010 | 0.2 |
| fast | 3 | 0 | 3.644 | 1.3199 | 0.0000 | 66.676 | 0.7 |
| fast | 10 | 0 | 3.657 | 1.3196 | 0.0002 | 20.010 | 2.4 |
| fast | 10 | 50 | 12.526 | 1.3162 | 0.0002 | 20.084 | 41.9 |
| sf | 1 | 0 | 2.591 | 1.1999 | 0.0000 | 200.013 | 0.4 |
| sf | 3 | 0 | 2.617 | 1.1998 | 0.0001 | 66.679 | 1.2 |
| sf | 10 | 0 | 2.719 | 1.1995 | 0.0002 | 20.013 | 7.7 |
| sf | 10 | 50 | 11.748 | 1.1953 | 0.0002 | 20.115 | 73.7 |
| fs | 1 | 0 | 3.223 | 1.1999 | 0.0000 | 200.016 | 0.6 |
| fs | 3 | 0 | 3.285 | 1.1998 | 0.0001 | 66.682 | 1.7 |
| fs | 10 | 0 | 3.315 | 1.1994 | 0.0002 | 20.016 | 6.0 |
| fs | 10 | 50 | 15.334 | 1.1944 | 0.0002 | 20.140 | 64.2 |

Netlist: Magic 8.3.629 ext2spice cthresh 0 C only; models pre_layout=0.

![energy per cycle](pfal_mux2_x1_energy.png)
![waveforms](pfal_mux2_x1_waves.png)

## Schematic (cdl/pfal_mux2_x1.cdl)

```
.SUBCKT pfal_mux2_x1 A A_N B B_N S S_N Y Y_N PC VSS VDD
MN1 Y_N Y VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MN2 Y Y_N VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MP1 Y_N Y PC VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MP2 Y Y_N PC VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MN3 N1 S PC VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN4 Y_N B_N N1 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN5 N2 S_N PC VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN6 Y_N A_N N2 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN7 N3 S_N PC VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN8 Y A N3 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN9 N4 S PC VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN10 Y B N4 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
.ENDS
```
