# Planted fault: the only contact of the Y node's evaluation drain removed.
# The evaluation NMOS from PC to Y (gate A) has one contact on its Y side ("Y.b1.drain"); without
# it the device's drain floats, so the kit's LVS must report that the netlists do not match.
cell = "pfal_buf_x1"
description = "contact of the Y evaluation drain removed"

[[op]]
kind = "remove"
layer = "Cont"
tag = "Y.b1.drain"

[expect]
lvs = "mismatch"
