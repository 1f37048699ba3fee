# Planted fault (LEF): cmos_icg without its Metal1 OBS (the internal wiring of the latch). The
# LEF-vs-GDS check must report Metal1 metal that no LEF pin or OBS covers.
cell = "cmos_icg"
description = "every Metal1 OBS rectangle removed"

[[op]]
kind = "remove_obs"
layer = "Metal1"

[expect]
lef_gds = "fail"
error = "cmos_icg: Metal1 metal not covered by LEF pin or OBS"
