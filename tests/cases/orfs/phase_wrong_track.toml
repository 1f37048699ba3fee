# One adiabatic instance's PC Via2 on the next phase's track (lib/orfs/phases.tcl, ETCHPHASE_PLANT):
# the kit's LVS must find the stage on the wrong phase.
design = "adb_chain32"
expect = "lvs_mismatch"
plant = "wrong_track=5"
