# Planted fault (issue 15): a whole setup constraint halved in the committed tables JSON, and
# the .lib/.v views regenerated from it. Applied by tests/checks/cmos_regen.py to a copy of lib/
# under the test's work dir, never to lib/. Both checks must fail on it.
description = "if_sync D setup_rising (rise and fall) vs PC halved at every corner"
cell = "if_sync"
record = ["D_setup_rise", "D_setup_fall"]
tables = ["values"]
factor = 0.5
corners = ["typ", "slow", "fast"]

[expect]
check_regen = "differs"
check_arcs = "if_sync D setup_rising"
