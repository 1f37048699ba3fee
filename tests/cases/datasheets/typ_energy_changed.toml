# Planted (issue 20): lib/char changed after the datasheets were written -- pfal_buf_x2's typ energy
# per cycle at 3 MHz, no added load, 10 % up in a copy of lib/char (flow/check/char_tables.py damage).
# Its page, its energy plot and the index row (typ 1 / 3 / 10 MHz) go stale.
description = "pfal_buf_x2 typ 3 MHz 0 fF energy_fj x 1.1"
table = "typ"
expect = ["pfal_buf_x2.md: differs", "pfal_buf_x2_energy.png: differs", "README.md: differs"]
every_line = "pfal_buf_x2"

[[change]]
cell = "pfal_buf_x2"
freq_mhz = "3"
load_ff = "0"
columns = ["energy_fj"]
factor = 1.1
