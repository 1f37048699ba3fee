# TAPCELL_TCL (lib/etchphase.mk): the platform's step (cut_rows), then the adiabatic band and its adb_tap cells.
source $::env(PLATFORM_DIR)/tapcell.tcl
source [file join [file dirname [info script]] etchphase.tcl]
etchphase::make_band
