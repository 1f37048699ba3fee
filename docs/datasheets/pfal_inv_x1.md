# pfal_inv_x1

PFAL inverter (Y = !A). Function: **Y = !A** (and Y_N its complement).

Family PFAL; 3.84 x 7.56 um (8 sites of the double-height AdbSite), area 29.03 um2, 6 transistors. Layout: docs/cells.md; bench and definitions: docs/characterisation.md.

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
| typ | 1 | 0 | 0.296 | 1.2000 | 0.0000 | 200.012 | 0.3 |
| typ | 3 | 0 | 0.355 | 1.1999 | 0.0001 | 66.679 | 0.9 |
| typ | 10 | 0 | 0.463 | 1.1995 | 0.0002 | 20.013 | 3.0 |
| typ | 10 | 50 | 9.929 | 1.1949 | 0.0002 | 20.127 | 46.6 |
| slow | 1 | 0 | 0.611 | 1.0799 | 0.0000 | 200.019 | 0.6 |
| slow | 3 | 0 | 0.436 | 1.0798 | 0.0001 | 66.685 | 1.8 |
| slow | 10 | 0 | 0.482 | 1.0794 | 0.0003 | 20.019 | 8.6 |
| slow | 10 | 50 | 10.782 | 1.0732 | 0.0003 | 20.191 | 69.5 |
| fast | 1 | 0 | 0.300 | 1.3200 | 0.0000 | 200.008 | 0.1 |
| fast | 3 | 0 | 0.330 | 1.3199 | 0.0000 | 66.675 | 0.4 |
| fast | 10 | 0 | 0.406 | 1.3196 | 0.0002 | 20.008 | 1.4 |
| fast | 10 | 50 | 9.461 | 1.3163 | 0.0002 | 20.083 | 25.3 |
| sf | 1 | 0 | 0.318 | 1.2000 | 0.0000 | 200.011 | 0.3 |
| sf | 3 | 0 | 0.363 | 1.1999 | 0.0001 | 66.678 | 0.8 |
| sf | 10 | 0 | 0.477 | 1.1996 | 0.0002 | 20.011 | 2.8 |
| sf | 10 | 50 | 8.885 | 1.1954 | 0.0002 | 20.113 | 54.6 |
| fs | 1 | 0 | 0.243 | 1.1999 | 0.0000 | 200.014 | 0.3 |
| fs | 3 | 0 | 0.271 | 1.1998 | 0.0001 | 66.680 | 0.9 |
| fs | 10 | 0 | 0.347 | 1.1995 | 0.0002 | 20.014 | 3.1 |
| fs | 10 | 50 | 11.688 | 1.1945 | 0.0002 | 20.138 | 38.9 |

Netlist: Magic 8.3.629 ext2spice cthresh 0 C only; models pre_layout=0.

![energy per cycle](pfal_inv_x1_energy.png)
![waveforms](pfal_inv_x1_waves.png)

## Schematic (cdl/pfal_inv_x1.cdl)

```
.SUBCKT pfal_inv_x1 A A_N Y Y_N PC VSS VDD
MN1 Y_N Y VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MN2 Y Y_N VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MP1 Y_N Y PC VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MP2 Y Y_N PC VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MN3 Y_N A PC VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN4 Y A_N PC VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
.ENDS
```
