# ecrl_buf_x2

ECRL buffer, double drive. Function: **Y = A** (and Y_N its complement).

Family ECRL; 4.80 x 7.56 um (10 sites of the double-height AdbSite), area 36.29 um2, 6 transistors. Layout: docs/cells.md; bench and definitions: docs/characterisation.md.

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
| typ | 1 | 0 | 2.654 | 1.2000 | 0.0029 | 200.006 | 0.2 |
| typ | 3 | 0 | 3.933 | 1.1999 | 0.0035 | 66.673 | 0.7 |
| typ | 10 | 0 | 5.799 | 1.1998 | 0.0044 | 20.006 | 2.5 |
| typ | 10 | 50 | 25.318 | 1.1975 | 0.0005 | 20.063 | 479.3 |
| slow | 1 | 0 | 2.185 | 1.0800 | 0.0058 | 200.009 | 0.4 |
| slow | 3 | 0 | 2.378 | 1.0799 | 0.0046 | 66.676 | 1.3 |
| slow | 10 | 0 | 3.392 | 1.0797 | 0.0044 | 20.009 | 37.5 |
| slow | 10 | 50 | 22.673 | 1.0766 | 0.0006 | 20.094 | 510.6 |
| fast | 1 | 0 | 3.689 | 1.3200 | 0.0020 | 200.004 | 0.1 |
| fast | 3 | 0 | 5.383 | 1.3199 | 0.0024 | 66.670 | 0.4 |
| fast | 10 | 0 | 7.167 | 1.3198 | 0.0031 | 20.004 | 1.2 |
| fast | 10 | 50 | 26.830 | 1.3181 | 0.0006 | 20.041 | 208.6 |
| sf | 1 | 0 | 4.300 | 1.2000 | 0.0047 | 200.005 | 0.2 |
| sf | 3 | 0 | 6.439 | 1.1999 | 0.0032 | 66.672 | 0.5 |
| sf | 10 | 0 | 8.644 | 1.1998 | 0.0028 | 20.005 | 1.8 |
| sf | 10 | 50 | 23.377 | 1.1977 | 0.0004 | 20.056 | 364.4 |
| fs | 1 | 0 | 1.972 | 1.2000 | 0.0021 | 200.006 | 0.4 |
| fs | 3 | 0 | 2.763 | 1.1999 | 0.0021 | 66.673 | 1.1 |
| fs | 10 | 0 | 4.137 | 1.1997 | 0.0023 | 20.006 | 38.1 |
| fs | 10 | 50 | 27.430 | 1.1973 | 0.0005 | 20.068 | 562.9 |

Netlist: Magic 8.3.629 ext2spice cthresh 0 C only; models pre_layout=0.

![energy per cycle](ecrl_buf_x2_energy.png)
![waveforms](ecrl_buf_x2_waves.png)

## Schematic (cdl/ecrl_buf_x2.cdl)

```
.SUBCKT ecrl_buf_x2 A A_N Y Y_N PC VSS VDD
MP1A Y_N Y PC VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MP1B Y_N Y PC VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MP2A Y Y_N PC VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MP2B Y Y_N PC VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MN1 Y_N A VSS VSS sg13_lv_nmos m=1 w=0.90u l=0.13u ng=1
MN2 Y A_N VSS VSS sg13_lv_nmos m=1 w=0.90u l=0.13u ng=1
.ENDS
```
