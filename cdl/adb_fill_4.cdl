* adb_fill_4 -- double-height filler, 4 site(s). Hand-written schematic.
* No devices: rails, NWell band and phase tracks only, to keep rows continuous.
.SUBCKT adb_fill_4 VSS VDD
*.PININFO VSS:B VDD:B
.ENDS
