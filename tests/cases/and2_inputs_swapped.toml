# Planted fault: pfal_and2_x1, an asymmetric cell in its layout (A sits next to PC in the series
# pair, B next to Y), with its inputs A and B swapped. The kit's LVS must fail.
cell = "pfal_and2_x1"
description = "inputs A and B swapped in the layout"

[[op]]
kind = "swap_pins"
a = "A"
b = "B"

[expect]
lvs = "mismatch"
