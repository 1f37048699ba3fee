# PRE_PDN_TCL (lib/etchphase.mk): AdbSite rows aside, CoreSite rows in the band for pdngen's followpins.
source [file join [file dirname [info script]] etchphase.tcl]
etchphase::pdn_pre
