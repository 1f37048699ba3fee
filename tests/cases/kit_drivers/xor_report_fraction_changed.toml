# A copy of the committed reports/kit-xor.md with one cell's XOR / union fraction changed in its last
# digit: the comparison with a run's rows (flow/klayout/kit_xor.py stale_rows) must name that cell.
description = "pcg_x2_hv's fraction 0.575 -> 0.576"
cell = "pcg_x2_hv"
old = "| 0.575 |"
new = "| 0.576 |"
