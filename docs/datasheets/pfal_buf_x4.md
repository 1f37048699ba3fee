# pfal_buf_x4

PFAL buffer, quadruple drive. Function: **Y = A** (and Y_N its complement).

Family PFAL; 7.68 x 7.56 um (16 sites of the double-height AdbSite), area 58.06 um2, 20 transistors. Layout: docs/cells.md; bench and definitions: docs/characterisation.md.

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
| typ | 1 | 0 | 4.381 | 1.2000 | 0.0000 | 200.008 | 0.2 |
| typ | 3 | 0 | 5.090 | 1.1999 | 0.0000 | 66.674 | 0.5 |
| typ | 10 | 0 | 6.080 | 1.1997 | 0.0002 | 20.008 | 1.8 |
| typ | 10 | 50 | 11.875 | 1.1985 | 0.0002 | 20.036 | 14.1 |
| slow | 1 | 0 | 4.414 | 1.0800 | 0.0000 | 200.011 | 0.3 |
| slow | 3 | 0 | 3.806 | 1.0799 | 0.0001 | 66.678 | 1.0 |
| slow | 10 | 0 | 4.164 | 1.0796 | 0.0002 | 20.012 | 3.7 |
| slow | 10 | 50 | 10.213 | 1.0781 | 0.0002 | 20.054 | 28.7 |
| fast | 1 | 0 | 6.266 | 1.3200 | 0.0000 | 200.005 | 0.1 |
| fast | 3 | 0 | 7.226 | 1.3199 | 0.0000 | 66.672 | 0.3 |
| fast | 10 | 0 | 8.143 | 1.3198 | 0.0001 | 20.005 | 0.9 |
| fast | 10 | 50 | 13.409 | 1.3189 | 0.0001 | 20.024 | 4.1 |
| sf | 1 | 0 | 3.724 | 1.2000 | 0.0000 | 200.007 | 0.2 |
| sf | 3 | 0 | 3.995 | 1.1999 | 0.0000 | 66.673 | 0.5 |
| sf | 10 | 0 | 4.589 | 1.1997 | 0.0002 | 20.007 | 1.7 |
| sf | 10 | 50 | 9.770 | 1.1987 | 0.0002 | 20.032 | 21.8 |
| fs | 1 | 0 | 5.977 | 1.2000 | 0.0000 | 200.008 | 0.2 |
| fs | 3 | 0 | 7.196 | 1.1999 | 0.0000 | 66.675 | 0.5 |
| fs | 10 | 0 | 8.385 | 1.1997 | 0.0002 | 20.008 | 1.8 |
| fs | 10 | 50 | 16.826 | 1.1984 | 0.0002 | 20.039 | 8.9 |

Netlist: Magic 8.3.629 ext2spice cthresh 0 C only; models pre_layout=0.

![energy per cycle](pfal_buf_x4_energy.png)
![waveforms](pfal_buf_x4_waves.png)

## Schematic (cdl/pfal_buf_x4.cdl)

```
.SUBCKT pfal_buf_x4 A A_N Y Y_N PC VSS VDD
MN1A Y_N Y VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MN1B Y_N Y VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MN1C Y_N Y VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MN1D Y_N Y VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MN2A Y Y_N VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MN2B Y Y_N VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MN2C Y Y_N VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MN2D Y Y_N VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MP1A Y_N Y PC VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MP1B Y_N Y PC VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MP1C Y_N Y PC VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MP1D Y_N Y PC VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MP2A Y Y_N PC VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MP2B Y Y_N PC VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MP2C Y Y_N PC VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MP2D Y Y_N PC VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MN3A Y_N A_N PC VSS sg13_lv_nmos m=1 w=0.90u l=0.13u ng=1
MN3B Y_N A_N PC VSS sg13_lv_nmos m=1 w=0.90u l=0.13u ng=1
MN4A Y A PC VSS sg13_lv_nmos m=1 w=0.90u l=0.13u ng=1
MN4B Y A PC VSS sg13_lv_nmos m=1 w=0.90u l=0.13u ng=1
.ENDS
```
