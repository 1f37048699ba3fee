* adb_fill_2 -- double-height filler, 2 site(s). Hand-written schematic.
* No devices: rails, NWell band and phase tracks only, to keep rows continuous.
.SUBCKT adb_fill_2 VSS VDD
*.PININFO VSS:B VDD:B
.ENDS
