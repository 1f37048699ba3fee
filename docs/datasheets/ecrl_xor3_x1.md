# ecrl_xor3_x1

ECRL XOR3/XNOR3, full-adder sum (Y = A ^ B ^ C). Function: **Y = A ^ B ^ C** (and Y_N its complement).

Family ECRL; 13.44 x 7.56 um (28 sites of the double-height AdbSite), area 101.61 um2, 26 transistors. Layout: docs/cells.md; bench and definitions: docs/characterisation.md.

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
| typ | 1 | 0 | 3.393 | 1.1999 | 0.0020 | 200.014 | 0.8 |
| typ | 3 | 0 | 3.572 | 1.1998 | 0.0014 | 66.681 | 2.6 |
| typ | 10 | 0 | 3.883 | 1.1993 | 0.0009 | 20.014 | 108.1 |
| typ | 10 | 50 | 21.163 | 1.1947 | 0.0005 | 20.128 | 424.0 |
| slow | 1 | 0 | 3.152 | 1.0799 | 0.0001 | 200.022 | 1.6 |
| slow | 3 | 0 | 3.131 | 1.0797 | 0.0002 | 66.688 | 9.0 |
| slow | 10 | 0 | 3.409 | 1.0791 | 0.0007 | 20.022 | 233.7 |
| slow | 10 | 50 | 20.539 | 1.0730 | 0.0007 | 20.194 | 412.7 |
| fast | 1 | 0 | 3.945 | 1.3200 | 0.0027 | 200.009 | 0.4 |
| fast | 3 | 0 | 4.072 | 1.3199 | 0.0030 | 66.676 | 1.3 |
| fast | 10 | 0 | 4.318 | 1.3195 | 0.0026 | 20.009 | 4.5 |
| fast | 10 | 50 | 20.953 | 1.3161 | 0.0004 | 20.084 | 327.4 |
| sf | 1 | 0 | 3.497 | 1.1999 | 0.0001 | 200.012 | 0.6 |
| sf | 3 | 0 | 3.663 | 1.1998 | 0.0002 | 66.679 | 1.9 |
| sf | 10 | 0 | 3.979 | 1.1994 | 0.0006 | 20.012 | 15.2 |
| sf | 10 | 50 | 19.757 | 1.1953 | 0.0005 | 20.114 | 383.9 |
| fs | 1 | 0 | 3.353 | 1.1999 | 0.0009 | 200.016 | 1.3 |
| fs | 3 | 0 | 3.518 | 1.1998 | 0.0012 | 66.682 | 7.7 |
| fs | 10 | 0 | 3.789 | 1.1993 | 0.0017 | 20.016 | 231.4 |
| fs | 10 | 50 | 22.742 | 1.1943 | 0.0005 | 20.140 | 449.1 |

Netlist: Magic 8.3.629 ext2spice cthresh 0 C only; models pre_layout=0.

![energy per cycle](ecrl_xor3_x1_energy.png)
![waveforms](ecrl_xor3_x1_waves.png)

## Schematic (cdl/ecrl_xor3_x1.cdl)

```
.SUBCKT ecrl_xor3_x1 A A_N B B_N C C_N Y Y_N PC VSS VDD
MP1 Y_N Y PC VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MP2 Y Y_N PC VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MN1 N1 A VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN2 M1 B_N N1 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN3 Y_N C_N M1 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN4 N2 A VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN5 M2 B N2 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN6 Y_N C M2 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN7 N3 A_N VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN8 M3 B N3 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN9 Y_N C_N M3 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN10 N4 A_N VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN11 M4 B_N N4 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN12 Y_N C M4 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN13 N5 A_N VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN14 M5 B_N N5 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN15 Y C_N M5 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN16 N6 A_N VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN17 M6 B N6 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN18 Y C M6 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN19 N7 A VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN20 M7 B N7 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN21 Y C_N M7 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN22 N8 A VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN23 M8 B_N N8 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN24 Y C M8 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
.ENDS
```
