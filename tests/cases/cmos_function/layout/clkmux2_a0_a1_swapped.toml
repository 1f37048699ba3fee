# Planted fault (flow/liberty/check_function.py): cmos_clkmux2 with its clock inputs A0 and A1
# swapped in the layout (the ports exchange names). The latch enable NOR(A0, A1) does not notice,
# the output does: X = SL ? A0 : A1. Drawn, extracted with Magic and simulated on the function
# check's stimulus, it must differ from the Verilog model in X at every corner.
cell = "cmos_clkmux2"
description = "clock inputs A0 and A1 swapped in the layout"

[[op]]
kind = "swap_pins"
a = "A0"
b = "A1"

[expect.function]
outputs = ["X"]
