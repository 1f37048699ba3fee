# Planted fault: pcg_drv_hv without its ThickGateOx. The same gates are then thin-oxide devices
# (sg13_lv), which the kit's LVS must not take for the sg13_hv devices of cdl/pcg_drv_hv.cdl.
cell = "pcg_drv_hv"
description = "ThickGateOx removed: the hv devices become lv devices"

[[op]]
kind = "remove"
layer = "ThickGateOx"
tag = "thick gate oxide"

[expect]
lvs = "mismatch"
