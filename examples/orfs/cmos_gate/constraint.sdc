# Two clocks into cmos_clkmux2 (one at a time), gated by cmos_icg; pc: the power clock of if_sync
# and if_sense (10 MHz).
create_clock -name clk_a -period 10 [get_ports clk_a]
create_clock -name clk_b -period 20 [get_ports clk_b]
set_clock_groups -logically_exclusive -group clk_a -group clk_b
create_clock -name pc -period 100 [get_ports pc]
# the power clock ramps (R = 25 ns: 15 ns 20-80 %); ORFS propagates clocks, so the port's slew is
# what if_sync and if_sense see (docs/orfs.md, STA)
set_input_transition 15 [get_ports pc]
set_input_delay 2 -clock clk_a [get_ports {sel en rst_n d[*]}]
set_input_delay 2 -clock clk_b -add_delay [get_ports {sel en rst_n d[*]}]
set_output_delay 2 -clock clk_a [get_ports {q[*] s ph}]
set_output_delay 2 -clock clk_b -add_delay [get_ports {q[*] s ph}]
set_input_delay 10 -clock pc [get_ports {a a_n}]
set_output_delay 10 -clock pc [get_ports {y y_n}]
# pc is unrelated to the register clocks: if_sense's Q goes through a synchroniser (sreg)
set_clock_groups -asynchronous -group {clk_a clk_b} -group {pc}
