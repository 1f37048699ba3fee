# Planted faults of the Verilog model for flow/liberty/check_function.py (tests/checks/cmos_function.py):
# each is applied once to a copy of lib/verilog/etchphase_cmos.v; the copy must then differ from the
# good extracted cell's ngspice run in at least one window at every corner.

[[fault]]
name = "clkmux2_select_inverted"
cell = "cmos_clkmux2"
description = "X shows A0 when the latched select is 1 and A1 when it is 0"
find = "(sl === 1'b1) ? A1 : (sl === 1'b0) ? A0"
replace = "(sl === 1'b1) ? A0 : (sl === 1'b0) ? A1"

[[fault]]
name = "if_sense_captures_on_en_low"
cell = "if_sense"
description = "the rails are captured while EN is low instead of high"
find = "else if (EN === 1'b1) begin"
replace = "else if (EN === 1'b0) begin"

[[fault]]
name = "icg_latch_open_while_clk_high"
cell = "cmos_icg"
description = "GATE passes to the enable while CLK is high (a GATE change then cuts or starts a GCLK pulse)"
find = "else if (CLK === 1'b0) en = GATE;"
replace = "else if (CLK === 1'b1) en = GATE;"

[[fault]]
name = "if_sync_outputs_swapped"
cell = "if_sync"
description = "Y follows PC when D was 0, Y_N when it was 1"
find = "assign Y = pwr_ok ? (PC & x) : 1'bx;"
replace = "assign Y = pwr_ok ? (PC & ~x) : 1'bx;"

[[fault]]
name = "clkmux2_select_not_latched"
cell = "cmos_clkmux2"
description = "S passes to the select at any time, not only while both clocks are low"
find = "else if (A0 === 1'b0 && A1 === 1'b0) sl = S;"
replace = "else if (1'b1) sl = S;"

[[fault]]
name = "if_sync_latch_transparent"
cell = "if_sync"
description = "D passes to the latch at any time, also on the PC plateau"
find = "else if (PC === 1'b0) x = D;"
replace = "else if (1'b1) x = D;"
