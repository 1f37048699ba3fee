# Planted table damage (issue 20): one fast figure down by one unit of its last printed digit --
# pfal_buf_x1's lowest high level at 10 MHz with 50 fF (1.3163 -> 1.3162 V).
description = "pfal_buf_x1 fast 10 MHz 50 fF swing_high_min_v x 0.9999"
table = "fast"

[[change]]
cell = "pfal_buf_x1"
freq_mhz = "10"
load_ff = "50"
columns = ["swing_high_min_v"]
factor = 0.9999
