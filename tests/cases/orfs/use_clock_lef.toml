# The LEF issue 11 found: USE CLOCK on the clock pins of cmos_icg and cmos_clkmux2. ORFS's floorplan
# step (eliminate_dead_logic) removes both cells without an error; the cell-count check must fail.
design = "cmos_gate"
expect = "cells_removed"
use_clock = ["cmos_icg/CLK", "cmos_icg/GCLK", "cmos_clkmux2/A0", "cmos_clkmux2/A1", "cmos_clkmux2/X"]
target = "floorplan"
