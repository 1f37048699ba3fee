# Planted fault for the CMOS abutment array (flow/klayout/cmos_array.py, tests/checks/cmos_abutment.py):
# in the first R0 row where cmos_icg follows if_sync, cmos_icg and every later cell of that row sit
# one site (0.48 um) to the left, so the two cells overlap by one site. The kit's DRC must report it.
description = "cmos_icg overlaps if_sync by one site in an R0 row"

[fault]
kind = "overlap"
left = "if_sync"
right = "cmos_icg"
sites = 1

[expect]
kit_drc = "Act.b"
