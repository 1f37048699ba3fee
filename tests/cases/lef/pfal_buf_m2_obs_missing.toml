# Planted fault (LEF): pfal_buf_x1 without its Metal2 OBS. The Metal2 of Y, Y_N and PC below their
# pin shapes (y 2.10 .. 2.315 um) is then invisible to a router (the M2.b found after routing).
# The LEF-vs-GDS check must report Metal2 metal that no LEF pin or OBS covers.
cell = "pfal_buf_x1"
description = "every Metal2 OBS rectangle removed"

[[op]]
kind = "remove_obs"
layer = "Metal2"

[expect]
lef_gds = "fail"
error = "pfal_buf_x1: Metal2 metal not covered by LEF pin or OBS"
