# ecrl_buf_x4

ECRL buffer, quadruple drive. Function: **Y = A** (and Y_N its complement).

Family ECRL; 7.68 x 7.56 um (16 sites of the double-height AdbSite), area 58.06 um2, 12 transistors. Layout: docs/cells.md; bench and definitions: docs/characterisation.md.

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
| typ | 1 | 0 | 4.259 | 1.2000 | 0.0009 | 200.005 | 0.2 |
| typ | 3 | 0 | 6.115 | 1.1999 | 0.0009 | 66.672 | 0.6 |
| typ | 10 | 0 | 9.083 | 1.1998 | 0.0010 | 20.005 | 2.1 |
| typ | 10 | 50 | 34.336 | 1.1986 | 0.0001 | 20.033 | 374.3 |
| slow | 1 | 0 | 3.902 | 1.0800 | 0.0035 | 200.008 | 0.4 |
| slow | 3 | 0 | 3.982 | 1.0799 | 0.0017 | 66.674 | 1.1 |
| slow | 10 | 0 | 5.470 | 1.0797 | 0.0008 | 20.008 | 13.1 |
| slow | 10 | 50 | 27.065 | 1.0782 | 0.0002 | 20.050 | 475.5 |
| fast | 1 | 0 | 5.684 | 1.3200 | 0.0006 | 200.003 | 0.1 |
| fast | 3 | 0 | 8.133 | 1.3200 | 0.0006 | 66.670 | 0.3 |
| fast | 10 | 0 | 11.174 | 1.3199 | 0.0007 | 20.003 | 1.0 |
| fast | 10 | 50 | 41.876 | 1.3190 | 0.0002 | 20.022 | 21.5 |
| sf | 1 | 0 | 6.606 | 1.2000 | 0.0002 | 200.004 | 0.1 |
| sf | 3 | 0 | 9.749 | 1.1999 | 0.0000 | 66.671 | 0.4 |
| sf | 10 | 0 | 13.517 | 1.1998 | 0.0001 | 20.004 | 1.5 |
| sf | 10 | 50 | 32.343 | 1.1988 | 0.0001 | 20.030 | 190.3 |
| fs | 1 | 0 | 3.214 | 1.2000 | 0.0001 | 200.005 | 0.3 |
| fs | 3 | 0 | 4.373 | 1.1999 | 0.0001 | 66.672 | 0.9 |
| fs | 10 | 0 | 6.472 | 1.1998 | 0.0002 | 20.005 | 11.3 |
| fs | 10 | 50 | 35.512 | 1.1985 | 0.0001 | 20.036 | 518.1 |

Netlist: Magic 8.3.629 ext2spice cthresh 0 C only; models pre_layout=0.

![energy per cycle](ecrl_buf_x4_energy.png)
![waveforms](ecrl_buf_x4_waves.png)

## Schematic (cdl/ecrl_buf_x4.cdl)

```
.SUBCKT ecrl_buf_x4 A A_N Y Y_N PC VSS VDD
MP1A Y_N Y PC VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MP1B Y_N Y PC VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MP1C Y_N Y PC VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MP1D Y_N Y PC VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MP2A Y Y_N PC VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MP2B Y Y_N PC VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MP2C Y Y_N PC VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MP2D Y Y_N PC VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MN1A Y_N A VSS VSS sg13_lv_nmos m=1 w=0.90u l=0.13u ng=1
MN1B Y_N A VSS VSS sg13_lv_nmos m=1 w=0.90u l=0.13u ng=1
MN2A Y A_N VSS VSS sg13_lv_nmos m=1 w=0.90u l=0.13u ng=1
MN2B Y A_N VSS VSS sg13_lv_nmos m=1 w=0.90u l=0.13u ng=1
.ENDS
```
