# A copy of the committed reports/kit-xor.md with one cell's closest kit cell renamed.
description = "adb_fill_1's closest kit cell sg13g2_fill_1 -> sg13g2_fill_2"
cell = "adb_fill_1"
old = "| sg13g2_fill_1 |"
new = "| sg13g2_fill_2 |"
