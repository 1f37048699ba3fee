# pfal_inv_x2

PFAL inverter, double drive. Function: **Y = !A** (and Y_N its complement).

Family PFAL; 4.80 x 7.56 um (10 sites of the double-height AdbSite), area 36.29 um2, 10 transistors. Layout: docs/cells.md; bench and definitions: docs/characterisation.md.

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
| typ | 1 | 0 | 1.439 | 1.2000 | 0.0000 | 200.009 | 0.2 |
| typ | 3 | 0 | 1.604 | 1.1999 | 0.0001 | 66.676 | 0.6 |
| typ | 10 | 0 | 1.879 | 1.1996 | 0.0002 | 20.009 | 2.1 |
| typ | 10 | 50 | 9.734 | 1.1973 | 0.0002 | 20.066 | 26.5 |
| slow | 1 | 0 | 1.814 | 1.0800 | 0.0000 | 200.013 | 0.4 |
| slow | 3 | 0 | 1.448 | 1.0799 | 0.0001 | 66.680 | 1.2 |
| slow | 10 | 0 | 1.526 | 1.0795 | 0.0002 | 20.014 | 4.3 |
| slow | 10 | 50 | 9.150 | 1.0765 | 0.0002 | 20.099 | 40.5 |
| fast | 1 | 0 | 1.789 | 1.3200 | 0.0000 | 200.006 | 0.1 |
| fast | 3 | 0 | 1.959 | 1.3199 | 0.0000 | 66.673 | 0.3 |
| fast | 10 | 0 | 2.244 | 1.3197 | 0.0001 | 20.006 | 1.0 |
| fast | 10 | 50 | 10.225 | 1.3181 | 0.0001 | 20.043 | 7.6 |
| sf | 1 | 0 | 1.373 | 1.2000 | 0.0000 | 200.008 | 0.2 |
| sf | 3 | 0 | 1.456 | 1.1999 | 0.0001 | 66.675 | 0.6 |
| sf | 10 | 0 | 1.672 | 1.1997 | 0.0002 | 20.008 | 1.9 |
| sf | 10 | 50 | 8.251 | 1.1976 | 0.0002 | 20.059 | 31.7 |
| fs | 1 | 0 | 1.508 | 1.2000 | 0.0000 | 200.010 | 0.2 |
| fs | 3 | 0 | 1.618 | 1.1999 | 0.0000 | 66.676 | 0.6 |
| fs | 10 | 0 | 1.802 | 1.1996 | 0.0002 | 20.010 | 2.1 |
| fs | 10 | 50 | 12.650 | 1.1971 | 0.0002 | 20.072 | 21.2 |

Netlist: Magic 8.3.629 ext2spice cthresh 0 C only; models pre_layout=0.

![energy per cycle](pfal_inv_x2_energy.png)
![waveforms](pfal_inv_x2_waves.png)

## Schematic (cdl/pfal_inv_x2.cdl)

```
.SUBCKT pfal_inv_x2 A A_N Y Y_N PC VSS VDD
MN1A Y_N Y VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MN1B Y_N Y VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MN2A Y Y_N VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MN2B Y Y_N VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MP1A Y_N Y PC VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MP1B Y_N Y PC VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MP2A Y Y_N PC VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MP2B Y Y_N PC VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MN3 Y_N A PC VSS sg13_lv_nmos m=1 w=0.90u l=0.13u ng=1
MN4 Y A_N PC VSS sg13_lv_nmos m=1 w=0.90u l=0.13u ng=1
.ENDS
```
