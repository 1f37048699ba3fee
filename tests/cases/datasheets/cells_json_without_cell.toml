# Planted (issue 20): a cells.json without one cell (pfal_mux2_x1 taken out of a fresh
# `etchphase cell --all`'s cells.json) beside a lib/char that has its rows. datasheet.py refuses
# it in one line (exit 2) and writes nothing: the cell's page would be missing (the old script
# wrote it with an empty size and summary; a physical cell's page it left out).
description = "cells.json without pfal_mux2_x1"
drop_from_cells_json = "pfal_mux2_x1"
expect = ["exit 2", "rows of pfal_mux2_x1"]
every_line = "pfal_mux2_x1"
