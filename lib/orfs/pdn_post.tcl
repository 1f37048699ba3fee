# POST_PDN_TCL (lib/etchphase.mk): AdbSite rows back, no PDN via inside the band.
source [file join [file dirname [info script]] etchphase.tcl]
etchphase::pdn_post
