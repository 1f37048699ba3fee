* pcg_x2_hv -- core of the two-phase LC power-clock generator (issue 13, exploration of the issue's
* item 2). Hand-written schematic (never extracted).
*
* Circuit: two cross-coupled CMOS inverters with thick-oxide (sg13_hv) devices at VDD = 1.2 V between
* the two phase lines PA and PB; one external inductor (with its ESR and the pads) joins PA and PB,
* and the two phases' loads and the inductor form one tank. The pair switches each line to a rail only
* when the line is already near it, and the swing is the rails: the drive follows the load with no
* window rail, bias or reference; everything comes from VDD. One pcg_start on PA starts it from a
* supply ramp (without it the symmetric pair has no reason to leave its DC point in a simulation).
*
* Sizes (flow/pcg/sweep_lc.py, reports/generator-lc-sweep.csv): the weakest pair that still starts
* measured best (the pair's crossover and channel loss fall faster than its drive is needed): hv
* 0.41/0.59 um with 0.90 um of channel, against 0.45 um and wider pairs. Each device here is two
* series fingers of 0.45 um (MN1A/MN1B ...), the drawn form of 0.90 um: one gate between 0.48 um node
* columns holds at most about 0.58 um. The sweep runs this CDL as its "cell" point.
* Layout (src/cells/cmos.rs, thick-oxide frame): columns "- - PA PB n1/p1 PB VSS/VDD PA n2/p2 PA PB - -".
.SUBCKT pcg_x2_hv PA PB VDD VSS
*.PININFO PA:B PB:B VDD:B VSS:B
MN1A PA PB n1 VSS sg13_hv_nmos m=1 w=0.41u l=0.45u ng=1
MN1B n1 PB VSS VSS sg13_hv_nmos m=1 w=0.41u l=0.45u ng=1
MP1A PA PB p1 VDD sg13_hv_pmos m=1 w=0.59u l=0.45u ng=1
MP1B p1 PB VDD VDD sg13_hv_pmos m=1 w=0.59u l=0.45u ng=1
MN2A PB PA n2 VSS sg13_hv_nmos m=1 w=0.41u l=0.45u ng=1
MN2B n2 PA VSS VSS sg13_hv_nmos m=1 w=0.41u l=0.45u ng=1
MP2A PB PA p2 VDD sg13_hv_pmos m=1 w=0.59u l=0.45u ng=1
MP2B p2 PA VDD VDD sg13_hv_pmos m=1 w=0.59u l=0.45u ng=1
.ENDS
