# Planted pin-figure damage (issue 20): one leakage figure down in its last printed digits --
# n2n2p_buf_x1 at fast with A high (157.889 -> 157.887 pW).
description = "n2n2p_buf_x1 fast leakage A x 0.99999"

[[change]]
cell = "n2n2p_buf_x1"
corner = "fast"
freq_mhz = ""
load_ff = ""
what = "leakage"
pin = "A"
factor = 0.99999
