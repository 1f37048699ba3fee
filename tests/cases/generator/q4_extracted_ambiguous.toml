# Bad input for flow/pcg/check_start.py --netlist extracted --fault-file (tests/checks/generator.py): MN0B
# (n0 G0 VSS VSS) has only VSS among pcg_q4_hv's ports, so in the extracted netlist, whose internal nets carry
# Magic's names, four devices fit it (MN0B..MN3B): the rewire must be refused with one line, exit 2, not
# applied to one of them at random. (With the CDL the name finds it.)
cell = "pcg_q4_hv"
description = "a device that the extracted netlist cannot tell apart by model and port nets"

[[rewire]]
device = "MN0B"
terminal = 4
net = "VDD"
