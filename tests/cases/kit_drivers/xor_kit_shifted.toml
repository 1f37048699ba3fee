# Planted fault for flow/klayout/kit_xor.py: a kit cell whose drawn layers (Activ, GatPoly, Cont,
# Metal1, Metal2) are moved by one 5 nm grid step against its boundary and its pins, so that no
# corner or pin alignment lines it up exactly with the original. Made in memory at test time.
# Its drawn layers are the kit cell's, and the voted corner alignment lines them up: the check must
# report it EQUAL and exit 1 (with boundary and pin alignments alone it was NEAR-EQUAL, about 0.02).
description = "sg13g2_nand2_1, drawn layers moved 5 nm in x against boundary and pins, mirrored (MY)"
kit_cell = "sg13g2_nand2_1"
orientation = "MY"
shift_nm = [5, 0]

[expect]
exit = 1
report = "EQUAL: planted_xor_kit_shifted is geometrically sg13g2_nand2_1"
