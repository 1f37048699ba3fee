# Planted fault (flow/liberty/check_function.py): cmos_icg with the contacts of its output NOR's
# PMOS drain ("GCLK.pmos_contact") removed: GCLK keeps its pull-down and loses its pull-up. Drawn,
# extracted with Magic (the drain becomes an internal node) and simulated on the function check's
# stimulus, it must differ from the Verilog model in GCLK at every corner.
cell = "cmos_icg"
description = "contacts of the NOR's PMOS drain on GCLK removed"

[[op]]
kind = "remove"
layer = "Cont"
tag = "GCLK.pmos_contact"

[expect.function]
outputs = ["GCLK"]
