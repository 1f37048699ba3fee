# ecrl_inv_x1

ECRL inverter (Y = !A). Function: **Y = !A** (and Y_N its complement).

Family ECRL; 3.84 x 7.56 um (8 sites of the double-height AdbSite), area 29.03 um2, 4 transistors. Layout: docs/cells.md; bench and definitions: docs/characterisation.md.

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
| typ | 1 | 0 | 2.405 | 1.2000 | 0.0078 | 200.008 | 0.3 |
| typ | 3 | 0 | 3.773 | 1.1999 | 0.0095 | 66.675 | 1.0 |
| typ | 10 | 0 | 5.262 | 1.1997 | 0.0117 | 20.008 | 5.5 |
| typ | 10 | 50 | 24.828 | 1.1950 | 0.0013 | 20.122 | 543.2 |
| slow | 1 | 0 | 1.541 | 1.0800 | 0.0110 | 200.013 | 0.6 |
| slow | 3 | 0 | 1.989 | 1.0799 | 0.0108 | 66.679 | 1.9 |
| slow | 10 | 0 | 3.061 | 1.0795 | 0.0119 | 20.013 | 160.4 |
| slow | 10 | 50 | 23.350 | 1.0734 | 0.0017 | 20.185 | 529.7 |
| fast | 1 | 0 | 3.414 | 1.3200 | 0.0074 | 200.005 | 0.2 |
| fast | 3 | 0 | 4.992 | 1.3199 | 0.0071 | 66.672 | 0.5 |
| fast | 10 | 0 | 6.086 | 1.3198 | 0.0085 | 20.005 | 1.7 |
| fast | 10 | 50 | 24.985 | 1.3164 | 0.0012 | 20.080 | 410.9 |
| sf | 1 | 0 | 4.372 | 1.2000 | 0.0127 | 200.007 | 0.2 |
| sf | 3 | 0 | 6.445 | 1.1999 | 0.0125 | 66.674 | 0.7 |
| sf | 10 | 0 | 7.834 | 1.1997 | 0.0133 | 20.007 | 2.5 |
| sf | 10 | 50 | 22.845 | 1.1956 | 0.0010 | 20.109 | 481.1 |
| fs | 1 | 0 | 1.631 | 1.2000 | 0.0075 | 200.009 | 0.5 |
| fs | 3 | 0 | 2.483 | 1.1999 | 0.0084 | 66.676 | 1.6 |
| fs | 10 | 0 | 3.731 | 1.1996 | 0.0096 | 20.009 | 154.1 |
| fs | 10 | 50 | 27.029 | 1.1946 | 0.0011 | 20.134 | 587.0 |

Netlist: Magic 8.3.629 ext2spice cthresh 0 C only; models pre_layout=0.

![energy per cycle](ecrl_inv_x1_energy.png)
![waveforms](ecrl_inv_x1_waves.png)

## Schematic (cdl/ecrl_inv_x1.cdl)

```
.SUBCKT ecrl_inv_x1 A A_N Y Y_N PC VSS VDD
MP1 Y_N Y PC VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MP2 Y Y_N PC VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MN1 Y_N A_N VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN2 Y A VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
.ENDS
```
