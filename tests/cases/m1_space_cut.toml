# Planted fault: one Metal1 space cut 10 nm below M1.b.
# The cross-coupling line of gate Y ("Y.cross") ends exactly M1.b (0.18 um) from the Y_N output
# column; its facing side is moved 10 nm closer (space 0.17 um).
# Both the tool's own checker and the kit's run_drc.py must report M1.b.
cell = "pfal_buf_x1"
description = "Metal1 space 10 nm below M1.b between the Y cross-coupling line and the Y_N column"

[[op]]
kind = "narrow_space"
layer = "Metal1"
tag = "Y.cross"
rule = "M1.b"
by_nm = 10

[expect]
own_drc = "M1.b"
kit_drc = "M1.b"
