# Four phases at 10 MHz (flow/liberty/adiabatic_lib.py --sdc 10; docs/liberty-adiabatic.md):
# ideal clocks, the phase lines come from the generator, not from a clock tree.
create_clock -name pc0 -period 100 -waveform {2.5 52.5} [get_ports pc0]
create_clock -name pc1 -period 100 -waveform {27.5 77.5} [get_ports pc1]
create_clock -name pc2 -period 100 -waveform {52.5 102.5} [get_ports pc2]
create_clock -name pc3 -period 100 -waveform {77.5 127.5} [get_ports pc3]
set_clock_transition 20 [get_clocks {pc0 pc1 pc2 pc3}]
# din is latched by if_sync while pc3 is low; dout is caught by if_sense while pc0 is high
set_input_delay 10 -clock pc3 -clock_fall [get_ports din]
set_output_delay 10 -clock pc0 [get_ports dout]
