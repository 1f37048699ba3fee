# Planted fault for flow/klayout/kit_xor.py: an exact copy of a kit cell, rotated.
# Made in memory at test time from the kit's GDS (never written into the repository).
# The check must report it EQUAL (XOR 0) and exit 1.
description = "sg13g2_mux2_1 copied unchanged, mirrored and rotated (MXR90)"
kit_cell = "sg13g2_mux2_1"
orientation = "MXR90"

[expect]
exit = 1
report = "EQUAL: planted_xor_kit_copy is geometrically sg13g2_mux2_1"
