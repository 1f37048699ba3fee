# Planted table damage (issue 15): what a reviewer did by hand -- pfal_xor2_x1's typ energy per
# cycle and evaluate-to-hold delay halved in lib/char/typ.csv (every frequency and load). The
# tests apply it to a copy under their work folder, never to the committed table.
description = "pfal_xor2_x1 typ energy_fj and delay_eh_ns halved"
table = "typ"
expect = ["regeneration", "re-simulation"]

[[change]]
cell = "pfal_xor2_x1"
columns = ["energy_fj", "delay_eh_ns"]
factor = 0.5
