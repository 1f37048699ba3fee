* pcg_clamp_gs -- amplitude clamp of one phase line, gates tied to sources (issue 4).
* Hand-written schematic (never extracted).
*
* Circuit: the paper's first MOSFET replacement of the Schottky diodes
* (bargagli-stoffi_resonant-90deg-shifter-generator.txt line 97): MP1 between PH and VDD with its
* gate on VDD, MN1 between PH and VSS with its gate on VSS. Both are off while PH stays inside the
* rails; above VDD (below VSS) PH becomes the source and the device conducts as a diode-connected
* MOSFET once PH passes the rail by about a threshold, returning the charge to VDD (VSS).
*
* Sizes (sg13_lv, 1.2 V; chosen by flow/pcg/sweep.py, reports/generator.md):
*   MP1, MN1 W/L = 16.00/0.30 um. The clamps take the whole inductor current, about 30 uA peak,
*   while the line is held at a rail; the DC test asks for 35 uA within 0.5 V beyond each rail and
*   less than VDD/(2 Re) = 0.3 uA inside the rails. L = 0.30 um: lower threshold than 0.13 um (halo),
*   so less overshoot for the same width. 16 um is the widest swept: 8 -> 16 um gained about
*   0.1 %-point of efficiency (the clamp's drop is set by its subthreshold slope, not its width).
*   Bulks on VDD/VSS: PH above VDD also forward-biases MP1's drain-well junction, which helps.
*   Layout: each device 8 fingers of 2.00 um.
*   Layout as drawn (src/cells/cmos.rs, docs/cmos.md): a single-height CoreSite row cell, 20.16 x
*   3.78 um, with its own ties; a 3.78 um row holds 0.80 um devices with the gate-contact channel
*   between them, so each device is 20 fingers of 0.80 um (W total 16.00 um unchanged; the kit's
*   LVS combines the parallel fingers), node columns alternating rail and PH, PH joined in Metal1.
.SUBCKT pcg_clamp_gs PH VDD VSS
*.PININFO PH:B VDD:B VSS:B
MP1 PH VDD VDD VDD sg13_lv_pmos m=1 w=16.00u l=0.30u ng=1
MN1 PH VSS VSS VSS sg13_lv_nmos m=1 w=16.00u l=0.30u ng=1
.ENDS
