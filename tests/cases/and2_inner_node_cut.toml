# Planted fault: pfal_and2_x1 with the inner node of its series pair cut: the diffusion between
# the A and B gates of the Y branch ("Y.b2.node") removed. The kit's LVS must fail.
cell = "pfal_and2_x1"
description = "inner node of the A-B series pair cut"

[[op]]
kind = "remove"
layer = "Activ"
tag = "Y.b2.node"

[expect]
lvs = "mismatch"
