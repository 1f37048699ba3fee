# Planted fault for tests/checks/two_phase.py: the MT transistor of pfal2_buf_x1 (the 0.74 um NMOS)
# with its gate and source exchanged -- gate on PCB (the complementary clock), source on PC -- in
# the extracted netlist of the cell under test. The two-phase function test must fail on it.
cell = "pfal2_buf_x1"
device_w = "0.74u"
swap = ["PC", "PCB"]
