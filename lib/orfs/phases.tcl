# PRE_GLOBAL_ROUTE_TCL (lib/etchphase.mk): the phase tracks, spines, pins and Via2 drops (special nets).
source [file join [file dirname [info script]] etchphase.tcl]
etchphase::phases
