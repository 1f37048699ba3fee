# Planted table damage (issue 20): ecrl_buf_x1's fs energy per cycle 0.1 % high at every frequency
# and load (each printed value moves in its last digits). tests/checks/char_subset_regen.py applies
# it to a copy of lib/char under its work folder, never to the committed table.
description = "ecrl_buf_x1 fs energy_fj x 1.001"
table = "fs"

[[change]]
cell = "ecrl_buf_x1"
columns = ["energy_fj"]
factor = 1.001
