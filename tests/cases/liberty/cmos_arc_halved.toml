# Planted fault (issue 15): a whole Liberty arc halved in the committed tables JSON, and the
# .lib/.v views regenerated from the damaged JSON (so they agree with it). Applied by
# tests/checks/cmos_regen.py to a copy of lib/ under the test's work dir, never to lib/.
# Both the regeneration by simulation (check_regen.py) and the independent arc re-simulation
# (check_arcs.py) must fail on it.
description = "cmos_clkmux2 A1->X: cell_rise, cell_fall, rise_transition, fall_transition halved at every corner"
cell = "cmos_clkmux2"
record = "A1_X"
tables = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"]
factor = 0.5
corners = ["typ", "slow", "fast"]

[expect]
check_regen = "differs"
check_arcs = "cmos_clkmux2 A1->X"
