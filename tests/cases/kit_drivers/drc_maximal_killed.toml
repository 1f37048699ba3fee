# Planted fault for the kit DRC driver (flow/signoff/kit.py, run_drc.py underneath).
# The reviewer's damage, reproduced without touching the kit: a stray contact that only the kit's
# sg13g2_maximal sub-run sees (rule Cnt.g, "Cont must be within Activ or GatPoly"), and that
# sub-run killed. The test puts a stand-in `klayout` first in PATH (written at test time in its
# work folder) that starts the real klayout for every deck, and for the deck named below kills it
# (SIGKILL) as soon as it has started it, and exits 137 (an event, not a timer: issue 20).
#   run_drc.py without --mp: CalledProcessError, traceback, exit 1, main's report left unmerged
#   run_drc.py --mp 4:       "sg13g2_maximal generated an exception" logged, the rest merged, exit 0
# Either way the reports left behind hold 0 violations: the old driver said "DRC 0".
description = "stray contact on the VDD rail's Metal1 (Cnt.g) with the sg13g2_maximal sub-run killed"
cell = "pfal_buf_x1"                  # checked in its context row tap_pfal_buf_x1

[stray_contact]
layer = [6, 0]                        # Cont
box_um = [1.20, 3.70, 1.36, 3.86]     # in the row: on the VDD rail's Metal1, off Activ and GatPoly

[fault]
kill_deck = "sg13g2_maximal.drc"
mp = [1, 4]                           # run_drc.py --mp values to run it with (1: kit.py's default)

[expect]
honest_rule = "Cnt.g"                 # the same GDS with nothing killed must report this rule
subrun = "sg13g2_maximal"             # the one-line error must name this sub-run
