# Planted fault for flow/klayout/kit_xor.py: a kit cell whose drawn layers (Activ, GatPoly, Cont,
# Metal1, Metal2) sit at an arbitrary offset, (1.235, -0.715) um, inside a larger boundary, its pins left
# where they were: no boundary corner and no pin lines it up with the original. Planted once in each of
# the 8 orientations (cells planted_xor_kit_offset_<orientation>). Made in memory at test time.
# The check must report every one EQUAL (its drawn layers are the kit cell's) and exit 1. The
# alignment set of boundary corners and pin pairings missed it (best 0.745, above the threshold).
description = "sg13g2_a21oi_1, drawn layers moved by (1.235, -0.715) um inside a larger boundary, all 8 orientations"
kit_cell = "sg13g2_a21oi_1"
orientations = "all"
shift_nm = [1235, -715]
boundary_um = [-1.0, -1.5, 4.4, 4.78]

[expect]
exit = 1
report = "EQUAL: planted_xor_kit_offset_{orientation} is geometrically sg13g2_a21oi_1"
