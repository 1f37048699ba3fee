* if_sense -- adiabatic-to-CMOS sense latch, single-height CMOS row cell (issue 6).
* Hand-written schematic (never extracted).
*
* Function: captures a dual-rail adiabatic pair A / A_N into a static CMOS output Q while EN is
* high (EN is meant to be high during the pair's hold phase):
*   S_n = NAND2(A, EN), R_n = NAND2(A_N, EN)    input gates
*   Q = NAND2(S_n, QB), QB = NAND2(R_n, Q)       set/reset latch
* EN high and A = 1 (A_N = 0): Q = 1; A_N = 1: Q = 0. Q holds while EN is low, and also while both
* rails are at 0 (the adiabatic pair's wait and recover phases), so EN may stay high throughout if
* the pair is guaranteed to be 0/0 outside its hold phase. A = A_N = 1 is not a legal pair.
* The inputs are gates only: the cell loads the adiabatic pair with 2 x 1.2 fF-scale gates per rail
* and draws no current from the power clock.
* 16 transistors.
*
* Sizes (1.2 V sg13_lv, L = 0.13 um): NMOS W = 0.42 um, PMOS W = 0.79 um, the template's four-track
* widths (docs/cmos.md). The NAND input switches as soon as the rail passes the NMOS threshold
* (about 0.46 V), early in the adiabatic ramp.
.SUBCKT if_sense A A_N EN Q VDD VSS
*.PININFO A:I A_N:I EN:I Q:O VDD:B VSS:B
* S_n = NAND2(A, EN)
MN1 S_n A m1 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN2 m1 EN VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP1 S_n A VDD VDD sg13_lv_pmos m=1 w=0.79u l=0.13u ng=1
MP2 S_n EN VDD VDD sg13_lv_pmos m=1 w=0.79u l=0.13u ng=1
* R_n = NAND2(A_N, EN)
MN3 m2 EN VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN4 R_n A_N m2 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP3 R_n EN VDD VDD sg13_lv_pmos m=1 w=0.79u l=0.13u ng=1
MP4 R_n A_N VDD VDD sg13_lv_pmos m=1 w=0.79u l=0.13u ng=1
* Q = NAND2(S_n, QB)
MN5 Q S_n m3 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN6 m3 QB VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP5 Q S_n VDD VDD sg13_lv_pmos m=1 w=0.79u l=0.13u ng=1
MP6 Q QB VDD VDD sg13_lv_pmos m=1 w=0.79u l=0.13u ng=1
* QB = NAND2(R_n, Q)
MN7 m4 Q VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN8 QB R_n m4 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP7 QB Q VDD VDD sg13_lv_pmos m=1 w=0.79u l=0.13u ng=1
MP8 QB R_n VDD VDD sg13_lv_pmos m=1 w=0.79u l=0.13u ng=1
.ENDS
