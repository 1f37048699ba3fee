# ecrl_xor2_x1

ECRL XOR2/XNOR2 (Y = A ^ B). Function: **Y = A ^ B** (and Y_N its complement).

Family ECRL; 6.72 x 7.56 um (14 sites of the double-height AdbSite), area 50.80 um2, 10 transistors. Layout: docs/cells.md; bench and definitions: docs/characterisation.md.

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
| typ | 1 | 0 | 2.077 | 1.2000 | 0.0047 | 200.010 | 0.5 |
| typ | 3 | 0 | 2.512 | 1.1999 | 0.0053 | 66.677 | 1.5 |
| typ | 10 | 0 | 3.264 | 1.1996 | 0.0056 | 20.010 | 30.0 |
| typ | 10 | 50 | 15.282 | 1.1949 | 0.0008 | 20.124 | 335.5 |
| slow | 1 | 0 | 1.907 | 1.0799 | 0.0071 | 200.016 | 0.9 |
| slow | 3 | 0 | 1.955 | 1.0798 | 0.0047 | 66.682 | 2.9 |
| slow | 10 | 0 | 2.414 | 1.0794 | 0.0040 | 20.015 | 151.9 |
| slow | 10 | 50 | 14.810 | 1.0733 | 0.0006 | 20.188 | 328.5 |
| fast | 1 | 0 | 2.416 | 1.3200 | 0.0038 | 200.007 | 0.3 |
| fast | 3 | 0 | 2.822 | 1.3199 | 0.0045 | 66.673 | 0.8 |
| fast | 10 | 0 | 3.464 | 1.3197 | 0.0054 | 20.007 | 2.6 |
| fast | 10 | 50 | 15.212 | 1.3163 | 0.0005 | 20.081 | 247.6 |
| sf | 1 | 0 | 2.519 | 1.2000 | 0.0041 | 200.009 | 0.4 |
| sf | 3 | 0 | 3.178 | 1.1999 | 0.0032 | 66.676 | 1.1 |
| sf | 10 | 0 | 4.087 | 1.1996 | 0.0030 | 20.009 | 4.1 |
| sf | 10 | 50 | 14.271 | 1.1955 | 0.0008 | 20.111 | 300.7 |
| fs | 1 | 0 | 1.861 | 1.2000 | 0.0030 | 200.011 | 0.8 |
| fs | 3 | 0 | 2.151 | 1.1999 | 0.0035 | 66.678 | 2.4 |
| fs | 10 | 0 | 2.694 | 1.1995 | 0.0043 | 20.011 | 147.2 |
| fs | 10 | 50 | 16.393 | 1.1945 | 0.0008 | 20.136 | 353.7 |

Netlist: Magic 8.3.629 ext2spice cthresh 0 C only; models pre_layout=0.

![energy per cycle](ecrl_xor2_x1_energy.png)
![waveforms](ecrl_xor2_x1_waves.png)

## Schematic (cdl/ecrl_xor2_x1.cdl)

```
.SUBCKT ecrl_xor2_x1 A A_N B B_N Y Y_N PC VSS VDD
MP1 Y_N Y PC VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MP2 Y Y_N PC VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MN1 N1 A VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN2 Y_N B_N N1 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN3 N2 A_N VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN4 Y_N B N2 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN5 N3 A_N VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN6 Y B_N N3 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN7 N4 A VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN8 Y B N4 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
.ENDS
```
