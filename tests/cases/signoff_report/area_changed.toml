# A copy of the committed reports/signoff.md with one cell's area changed in its last digit.
description = "ecrl_buf_x1's area 29.03 -> 29.04 um2"
cell = "ecrl_buf_x1"
column = "area (um2)"
value = "29.04"
expect = "differs"
