# A PDN via from the VDD rail onto an adiabatic cell's Y pin (what pdngen's via stacks did under a
# TopMetal1 strap before the band's vias were removed): the kit's LVS must find the short.
design = "adb_chain32"
expect = "lvs_mismatch"
plant = "pdn_via_on_pin=9"
