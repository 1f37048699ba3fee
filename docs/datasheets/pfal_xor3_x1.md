# pfal_xor3_x1

PFAL XOR3/XNOR3, full-adder sum (Y = A ^ B ^ C). Function: **Y = A ^ B ^ C** (and Y_N its complement).

Family PFAL; 12.96 x 7.56 um (27 sites of the double-height AdbSite), area 97.98 um2, 28 transistors. Layout: docs/cells.md; bench and definitions: docs/characterisation.md.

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
| typ | 1 | 0 | 6.894 | 1.1999 | 0.0000 | 200.018 | 0.7 |
| typ | 3 | 0 | 7.016 | 1.1998 | 0.0001 | 66.685 | 2.2 |
| typ | 10 | 0 | 7.134 | 1.1993 | 0.0002 | 20.018 | 22.7 |
| typ | 10 | 50 | 17.558 | 1.1946 | 0.0002 | 20.133 | 94.3 |
| slow | 1 | 0 | 5.453 | 1.0799 | 0.0000 | 200.028 | 1.4 |
| slow | 3 | 0 | 5.283 | 1.0797 | 0.0001 | 66.694 | 4.4 |
| slow | 10 | 0 | 5.475 | 1.0790 | 0.0003 | 20.028 | 54.7 |
| slow | 10 | 50 | 18.756 | 1.0729 | 0.0003 | 20.203 | 124.8 |
| fast | 1 | 0 | 9.846 | 1.3199 | 0.0000 | 200.012 | 0.4 |
| fast | 3 | 0 | 9.721 | 1.3198 | 0.0000 | 66.679 | 1.1 |
| fast | 10 | 0 | 9.369 | 1.3195 | 0.0002 | 20.012 | 3.6 |
| fast | 10 | 50 | 17.618 | 1.3161 | 0.0002 | 20.087 | 59.3 |
| sf | 1 | 0 | 5.982 | 1.1999 | 0.0000 | 200.016 | 0.6 |
| sf | 3 | 0 | 6.021 | 1.1998 | 0.0001 | 66.683 | 1.7 |
| sf | 10 | 0 | 6.207 | 1.1993 | 0.0002 | 20.016 | 38.5 |
| sf | 10 | 50 | 16.163 | 1.1952 | 0.0002 | 20.118 | 97.3 |
| fs | 1 | 0 | 9.843 | 1.1999 | 0.0000 | 200.020 | 0.9 |
| fs | 3 | 0 | 9.614 | 1.1998 | 0.0001 | 66.687 | 2.8 |
| fs | 10 | 0 | 9.103 | 1.1992 | 0.0002 | 20.020 | 11.6 |
| fs | 10 | 50 | 20.998 | 1.1942 | 0.0002 | 20.145 | 95.0 |

Netlist: Magic 8.3.629 ext2spice cthresh 0 C only; models pre_layout=0.

![energy per cycle](pfal_xor3_x1_energy.png)
![waveforms](pfal_xor3_x1_waves.png)

## Schematic (cdl/pfal_xor3_x1.cdl)

```
.SUBCKT pfal_xor3_x1 A A_N B B_N C C_N Y Y_N PC VSS VDD
MN1 Y_N Y VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MN2 Y Y_N VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MP1 Y_N Y PC VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MP2 Y Y_N PC VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MN3 N1 A_N PC VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN4 M1 B_N N1 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN5 Y_N C_N M1 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN6 N2 A_N PC VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN7 M2 B N2 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN8 Y_N C M2 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN9 N3 A PC VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN10 M3 B N3 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN11 Y_N C_N M3 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN12 N4 A PC VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN13 M4 B_N N4 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN14 Y_N C M4 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN15 N5 A PC VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN16 M5 B_N N5 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN17 Y C_N M5 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN18 N6 A PC VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN19 M6 B N6 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN20 Y C M6 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN21 N7 A_N PC VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN22 M7 B N7 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN23 Y C_N M7 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN24 N8 A_N PC VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN25 M8 B_N N8 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN26 Y C M8 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
.ENDS
```
