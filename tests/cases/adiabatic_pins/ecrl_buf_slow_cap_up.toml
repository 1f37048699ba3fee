# Planted pin-figure damage (issue 20): one figure of lib/char/adiabatic_pins.csv up by two units
# of its last printed digit -- ecrl_buf_x1's rising input capacitance of A at slow, 3 MHz, 50 fF
# (0.8875 -> 0.8877 fF). tests/checks/char_subset_regen.py applies it to a copy.
description = "ecrl_buf_x1 slow 3 MHz 50 fF cap_rise A x 1.0002"

[[change]]
cell = "ecrl_buf_x1"
corner = "slow"
freq_mhz = "3"
load_ff = "50"
what = "cap_rise"
pin = "A"
factor = 1.0002
