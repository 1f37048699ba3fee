# A copy of the committed reports/signoff.md with one cell's kit DRC count changed: the comparison
# with the report a sign-off run writes (flow/signoff/signoff.py report_diff) must name that cell.
description = "pfal_and2_x1's kit DRC violations 0 -> 1"
cell = "pfal_and2_x1"
column = "kit DRC violations"
value = "1"
expect = "differs"
