* pcg_ref -- the two references of pcg_clamp_ref (VREFP, VREFN), made on chip from VDD (issue 13).
* Hand-written schematic (never extracted). One cell per generator; VREFP and VREFN go to the gates
* of the four pcg_clamp_ref only (gate current, no DC load). Built by src/chain.rs for the chain.
*
* Why: pcg_clamp_ref wants its pMOS gates about 0.20 V below VDD and its nMOS gates about 0.15 V above
* VSS (cdl/pcg_clamp_ref.cdl, reports/generator.md); the ramp benches of flow/pcg made them with ideal
* dividers of the supply. This cell makes them with a self-biased stack of six diode-connected
* devices from VDD to VSS, all in subthreshold (a few nA flow; standing cost a few nW):
*   VDD -MP0- VREFP -MP1- p1 -MP2- p2 -MN3- n0 -MN4- VREFN -MN5- VSS
* MP0 (source on VDD) is a replica of the clamp's pMOS at its rest point and MN5 (source on VSS) of the
* clamp's nMOS: the offsets follow the devices and the supply over the corners. The four middle
* devices take the rest of the supply (their bulks are on the rails, so body effect makes them take
* more than their share). Sizes set the two offsets (flow/chain simulations of the DC point):
* MP0 wider (2 x 1.00 um) for a smaller |Vgs|, MN5 narrow (0.30 um) for a larger one; MN3 and MN4
* 0.80 um (1.00 um left the CMOS row generator's channel with a Via1 of the node too close to its
* track's: M1.b / V1.b):
*   typ VDD - VREFP 0.199 V, VREFN 0.146 V, 2.9 nA; slow 0.168 / 0.144 V, 10 nA; fast 0.223 / 0.155 V,
*   3.0 nA (DC point of this netlist, capacitors' gate leakage included): 3.5 nW at typ.
* MCP / MCN: small MOS capacitors that hold each reference to the rail it is measured from (VREFP to
* VDD, VREFN to VSS), so during the supply ramp the references follow their rail, and the phase
* lines' coupling through the clamps' gate capacitance moves them less (10 fingers of 1.00/0.50 um
* each; both sit in depletion, a fraction of Cox).
* Every device L = 0.50 um (subthreshold, away from the short-channel halo region).
.SUBCKT pcg_ref VREFP VREFN VDD VSS
*.PININFO VREFP:O VREFN:O VDD:B VSS:B
MP0 VREFP VREFP VDD VDD sg13_lv_pmos m=1 w=2.00u l=0.50u ng=1
MP1 p1 p1 VREFP VDD sg13_lv_pmos m=1 w=1.00u l=0.50u ng=1
MP2 p2 p2 p1 VDD sg13_lv_pmos m=1 w=1.00u l=0.50u ng=1
MN3 p2 p2 n0 VSS sg13_lv_nmos m=1 w=0.80u l=0.50u ng=1
MN4 n0 n0 VREFN VSS sg13_lv_nmos m=1 w=0.80u l=0.50u ng=1
MN5 VREFN VREFN VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.50u ng=1
MCP VDD VREFP VDD VDD sg13_lv_pmos m=1 w=10.00u l=0.50u ng=1
MCN VSS VREFN VSS VSS sg13_lv_nmos m=1 w=10.00u l=0.50u ng=1
.ENDS
