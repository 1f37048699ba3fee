# The control: a copy with only one cell's seconds changed is the same report (the seconds are the
# run's, not the library's), so the comparison must find no difference.
description = "pfal_buf_x1's seconds -> 999.9"
cell = "pfal_buf_x1"
column = "seconds (DRC + LVS)"
value = "999.9"
expect = "equal"
