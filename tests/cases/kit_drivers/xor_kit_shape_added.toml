# Planted fault for flow/klayout/kit_xor.py: a kit cell with one shape added, a 0.3 x 0.3 um Metal2
# square (the kit cell has no Metal2, so all of it is new area), in the kit cell's own coordinates.
# Made in memory at test time. The check must report it NEAR-EQUAL and exit 1.
description = "sg13g2_and2_1 with one Metal2 square added, rotated (R180)"
kit_cell = "sg13g2_and2_1"
orientation = "R180"
add_shape = { layer = [10, 0], box_um = [0.5, 1.6, 0.8, 1.9] }

[expect]
exit = 1
report = "NEAR-EQUAL: planted_xor_kit_shape_added is nearly sg13g2_and2_1"
