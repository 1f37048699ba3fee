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
| typ | 1 | 0 | 4.397 | 1.2000 | 0.0000 | 200.008 | 0.2 |
| typ | 3 | 0 | 5.091 | 1.1999 | 0.0000 | 66.674 | 0.5 |
| typ | 10 | 0 | 6.092 | 1.1997 | 0.0002 | 20.008 | 1.8 |
| typ | 10 | 50 | 11.895 | 1.1985 | 0.0002 | 20.036 | 14.1 |
| slow | 1 | 0 | 4.426 | 1.0800 | 0.0000 | 200.011 | 0.3 |
| slow | 3 | 0 | 3.806 | 1.0799 | 0.0001 | 66.678 | 1.0 |
| slow | 10 | 0 | 4.173 | 1.0796 | 0.0002 | 20.012 | 3.7 |
| slow | 10 | 50 | 10.227 | 1.0781 | 0.0002 | 20.054 | 28.7 |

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
