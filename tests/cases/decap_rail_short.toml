# Planted fault: adb_decap_4 with the Metal1 strap of its NMOS capacitor's gate ("VDD.ncap_gate_strap",
# which leaves the middle VDD rail) run on down to the bottom VSS rail: VDD and VSS shorted.
# The DC test of the cells without logic (flow/char/dc_physical.py) must fail after Magic
# extraction (leakage, or VDD and VSS no longer separate); the kit's LVS must fail too.
cell = "adb_decap_4"
description = "VDD gate strap extended into the VSS rail (rail short)"

[[op]]
kind = "extend_to_edge"
layer = "Metal1"
tag = "VDD.ncap_gate_strap"
side = "bottom"

[expect]
lvs = "mismatch"
dc = "short"
