# ORFS's SDC of adb_chain32 without set_input_transition and set_clock_latency on the phase ports:
# with the propagated clocks ORFS signs off with, PC's slew is then 0 and every adiabatic cell's
# delay falls off its tables (what the first runs of issue 11 reported as clean). The adiabatic STA
# check (propagated against ideal clocks) must fail.
design = "adb_chain32"
expect = "sta_adiabatic"
sdc_drop = ["set_input_transition", "set_clock_latency"]
