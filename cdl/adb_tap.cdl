* adb_tap -- double-height well and substrate tap. Hand-written schematic.
* No devices: P+ ties to VSS under both outer rails, an N+ NWell tie to VDD under the middle rail.
.SUBCKT adb_tap VSS VDD
*.PININFO VSS:B VDD:B
.ENDS
