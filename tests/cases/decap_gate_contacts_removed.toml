# Planted fault: adb_decap_4 with the contacts of both capacitor gates removed ("VSS.pcap_gate_contact"
# on the PMOS capacitor, "VDD.ncap_gate_contact" on the NMOS one): the gates float and the cell
# no longer decouples VDD from VSS. The DC test of the cells without logic (flow/char/dc_physical.py)
# must fail its capacitance limit, after Magic extraction; the kit's LVS must fail too.
cell = "adb_decap_4"
description = "both capacitor gate contacts removed (floating gates)"

[[op]]
kind = "remove"
layer = "Cont"
tag = "VSS.pcap_gate_contact"

[[op]]
kind = "remove"
layer = "Cont"
tag = "VDD.ncap_gate_contact"

[expect]
lvs = "mismatch"
dc = "capacitance"
