# Planted table damage (issue 20): one sf figure 0.01 % low -- n2n2p_buf_x1's evaluate-to-hold
# delay at 3 MHz, no added load (66.677 -> 66.670 ns).
description = "n2n2p_buf_x1 sf 3 MHz 0 fF delay_eh_ns x 0.9999"
table = "sf"

[[change]]
cell = "n2n2p_buf_x1"
freq_mhz = "3"
load_ff = "0"
columns = ["delay_eh_ns"]
factor = 0.9999
