# Planted fault: pfal_buf_x1 with the contacts on a cross-coupled PMOS drain removed.
# MP2's drain (the Y node in the latch's PMOS row, "Y.latch_pmos") is a single contact column
# (three contacts on the 1.0 um device); removing it leaves the drain floating under its Metal1.
# The kit's LVS must report that the netlists do not match.
cell = "pfal_buf_x1"
description = "contact column of the cross-coupled PMOS drain (Y) removed"

[[op]]
kind = "remove"
layer = "Cont"
tag = "Y.latch_pmos"

[expect]
lvs = "mismatch"
