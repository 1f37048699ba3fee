# A copy of the committed reports/signoff.md with one cell's LVS verdict changed.
description = "if_sync's kit LVS match -> mismatch"
cell = "if_sync"
column = "kit LVS"
value = "mismatch"
expect = "differs"
