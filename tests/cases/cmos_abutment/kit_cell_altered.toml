# Planted fault for the CMOS abutment array's check that the kit cells are the kit's, unaltered:
# one Metal1 shape of sg13g2_inv_1's definition in the array is deleted. The XOR of the array's
# kit cells against the kit library must report sg13g2_inv_1 on Metal1 (8/0).
description = "one Metal1 shape removed from the array's copy of sg13g2_inv_1"

[fault]
kind = "alter_kit"
cell = "sg13g2_inv_1"

[expect]
altered = "sg13g2_inv_1 8/0"
