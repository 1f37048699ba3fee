# PRE_FLOORPLAN_TCL (lib/etchphase.mk): adiabatic instances and their nets dont_touch, phase nets special.
source [file join [file dirname [info script]] etchphase.tcl]
etchphase::protect
