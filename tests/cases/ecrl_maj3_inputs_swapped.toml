# Planted fault (issue 14): ecrl_maj3_x1 with its inputs B and C swapped in the layout. The
# majority is symmetric in its inputs, but the cell is not: B sits next to the output in two of
# each output's three series pairs, C in one (next to VSS in another). The kit's LVS must fail.
cell = "ecrl_maj3_x1"
description = "inputs B and C swapped in the layout"

[[op]]
kind = "swap_pins"
a = "B"
b = "C"

[expect]
lvs = "mismatch"
