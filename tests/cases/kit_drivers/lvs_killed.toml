# Planted fault for the kit LVS driver (flow/signoff/kit.py, run_lvs.py underneath): the KLayout
# run of the kit's LVS deck killed (same stand-in `klayout` as drc_maximal_killed.toml). The
# undamaged row matches; with the run killed the verdict must be "error" (not "match", not
# "mismatch") and kit.py must exit 3.
description = "the sg13g2.lvs KLayout run killed"
cell = "pfal_buf_x1"

[fault]
kill_deck = "sg13g2.lvs"

[expect]
verdict = "error"
