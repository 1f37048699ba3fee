# Planted fault: pfal_mux2_x1 with select and data swapped in the layout (the ports S and A
# exchange names). The kit's LVS must report that the netlists do not match.
cell = "pfal_mux2_x1"
description = "select S and data A swapped in the layout"

[[op]]
kind = "swap_pins"
a = "S"
b = "A"

[expect]
lvs = "mismatch"
