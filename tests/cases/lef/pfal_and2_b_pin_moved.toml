# Planted fault (LEF): pfal_and2_x1's input pin B moved one site (0.48 um) to the right in the LEF,
# off its GDS pin shape (the edit a reviewer made in src/lef.rs that nothing caught). The LEF-vs-GDS
# check must report the LEF rectangle off its GDS pin, and the GDS pin not covered by its LEF pin.
# Applied by flow/liberty/check_lefgds.py --cases to a copy of the cell's LEF from etchphase.
cell = "pfal_and2_x1"
description = "pin B rectangle moved 0.48 um to the right"

[[op]]
kind = "move_pin_rect"
pin = "B"
index = 0
dx_um = 0.48
dy_um = 0.0

[expect]
lef_gds = "fail"
error = "pfal_and2_x1: LEF pin B rect"
