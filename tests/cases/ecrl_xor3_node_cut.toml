# Planted fault (issue 14): ecrl_xor3_x1 with one node of a three-device chain cut: the diffusion
# between the A_N and B gates of the second Y_N chain (VSS - A_N - B - C_N - Y_N; ".node2" is the
# node nearer VSS, ".node" the one nearer the output) removed. The kit's LVS must fail.
cell = "ecrl_xor3_x1"
description = "node between the first and second device of a three-device chain cut"

[[op]]
kind = "remove"
layer = "Activ"
tag = "Y_N.b2.node2"

[expect]
lvs = "mismatch"
