# Planted fault for flow/pcg/check_start.py --fault-file (tests/checks/generator.py): the four lead
# capacitors of pcg_q4_hv take the LAGGING neighbour PC(k+1) instead of the leading one PC(k+3)
# (CQ0 on PC1, CQ1 on PC2, CQ2 on PC3, CQ3 on PC0). The gate networks then favour the reverse rotation:
# the tanks lock with PC1 leading PC0, and the phase-order check must fail at every corner.
cell = "pcg_q4_hv"
description = "lead capacitors on the lagging neighbour: the quadrature locks the wrong way round"

[[rewire]]
device = "CQ0"
terminal = 1
net = "PC1"

[[rewire]]
device = "CQ1"
terminal = 1
net = "PC2"

[[rewire]]
device = "CQ2"
terminal = 1
net = "PC3"

[[rewire]]
device = "CQ3"
terminal = 1
net = "PC0"
