# Planted table damage (issue 15): one slow-corner value 20 % high -- pfal_and2_x1's energy per
# cycle at 10 MHz, no added load (the point the independent re-simulation checks).
description = "pfal_and2_x1 slow 10 MHz 0 fF energy_fj x 1.2"
table = "slow"
expect = ["regeneration", "re-simulation"]

[[change]]
cell = "pfal_and2_x1"
freq_mhz = "10"
load_ff = "0"
columns = ["energy_fj"]
factor = 1.2
