# Planted pin-figure damage (issue 20): one figure down by two units of its last printed digit --
# pfal_xor2_x1's output rise transition at typ, 10 MHz, no added load (19.8206 -> 19.8204 ns).
description = "pfal_xor2_x1 typ 10 MHz 0 fF rise_transition Y x 0.99999"

[[change]]
cell = "pfal_xor2_x1"
corner = "typ"
freq_mhz = "10"
load_ff = "0"
what = "rise_transition"
pin = "Y"
factor = 0.99999
