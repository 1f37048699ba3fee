* adb_fill_1 -- double-height filler, 1 site(s). Hand-written schematic.
* No devices: rails, NWell band and phase tracks only, to keep rows continuous.
.SUBCKT adb_fill_1 VSS VDD
*.PININFO VSS:B VDD:B
.ENDS
