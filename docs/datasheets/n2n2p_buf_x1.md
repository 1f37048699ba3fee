# n2n2p_buf_x1

2N-2N2P buffer, dual rail (Y = A). Function: **Y = A** (and Y_N its complement).

Family 2N-2N2P; 3.84 x 7.56 um (8 sites of the double-height AdbSite), area 29.03 um2, 6 transistors. Layout: docs/cells.md; bench and definitions: docs/characterisation.md.

## Pins

| pin | direction | role |
|---|---|---|
| A | input | input, true rail |
| A_N | input | input, complement rail of A |
| Y | output | output, true rail |
| Y_N | output | output, complement rail |
| PC | inout | power clock (the cell's supply; one of the four phases) |
| VSS | inout | ground (outer rails) |
| VDD | inout | N-well bias only (middle rail); no current is drawn from it |

## Characterisation

| corner | f (MHz) | extra load (fF) | energy per cycle (fJ) | high rail, min in hold (V) | low rail, max in hold (V) | evaluate-to-hold delay (ns) | lag at mid-ramp (mV) |
|---|---|---|---|---|---|---|---|
| typ | 1 | 0 | 1.339 | 1.2000 | 0.0000 | 200.011 | 0.5 |
| typ | 3 | 0 | 1.586 | 1.1999 | 0.0000 | 66.678 | 1.4 |
| typ | 10 | 0 | 1.905 | 1.1995 | 0.0001 | 20.011 | 18.7 |
| typ | 10 | 50 | 22.887 | 1.1949 | 0.0001 | 20.125 | 514.9 |
| slow | 1 | 0 | 1.306 | 1.0799 | 0.0000 | 200.017 | 0.8 |
| slow | 3 | 0 | 1.336 | 1.0798 | 0.0000 | 66.684 | 2.6 |
| slow | 10 | 0 | 1.619 | 1.0794 | 0.0001 | 20.017 | 193.0 |
| slow | 10 | 50 | 22.047 | 1.0732 | 0.0001 | 20.189 | 506.1 |
| fast | 1 | 0 | 1.634 | 1.3200 | 0.0000 | 200.007 | 0.2 |
| fast | 3 | 0 | 1.846 | 1.3199 | 0.0000 | 66.674 | 0.7 |
| fast | 10 | 0 | 2.102 | 1.3197 | 0.0001 | 20.007 | 2.3 |
| fast | 10 | 50 | 22.401 | 1.3163 | 0.0001 | 20.082 | 384.6 |
| sf | 1 | 0 | 1.742 | 1.2000 | 0.0000 | 200.010 | 0.3 |
| sf | 3 | 0 | 2.145 | 1.1999 | 0.0000 | 66.677 | 1.0 |
| sf | 10 | 0 | 2.602 | 1.1996 | 0.0001 | 20.010 | 4.1 |
| sf | 10 | 50 | 21.218 | 1.1954 | 0.0001 | 20.112 | 457.5 |
| fs | 1 | 0 | 1.418 | 1.1999 | 0.0000 | 200.012 | 0.7 |
| fs | 3 | 0 | 1.693 | 1.1999 | 0.0000 | 66.679 | 2.1 |
| fs | 10 | 0 | 2.020 | 1.1995 | 0.0001 | 20.012 | 205.9 |
| fs | 10 | 50 | 25.038 | 1.1945 | 0.0001 | 20.137 | 557.8 |

Netlist: Magic 8.3.629 ext2spice cthresh 0 C only; models pre_layout=0.

![energy per cycle](n2n2p_buf_x1_energy.png)
![waveforms](n2n2p_buf_x1_waves.png)

## Schematic (cdl/n2n2p_buf_x1.cdl)

```
.SUBCKT n2n2p_buf_x1 A A_N Y Y_N PC VSS VDD
MN1 Y_N Y VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MN2 Y Y_N VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MP1 Y_N Y PC VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MP2 Y Y_N PC VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MN3 Y_N A VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN4 Y A_N VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
.ENDS
```
