# Four phases at 10 MHz (flow/liberty/adiabatic_lib.py --sdc 10; docs/liberty-adiabatic.md): the
# edges are PC's 10 % points (rising) and 90 % points (falling), the slew its 10-90 % time, 0.8 R.
create_clock -name pc0 -period 100 -waveform {2.5 52.5} [get_ports pc0]
create_clock -name pc1 -period 100 -waveform {27.5 77.5} [get_ports pc1]
create_clock -name pc2 -period 100 -waveform {52.5 102.5} [get_ports pc2]
create_clock -name pc3 -period 100 -waveform {77.5 127.5} [get_ports pc3]
set_clock_transition 20 [get_clocks {pc0 pc1 pc2 pc3}]
# ORFS times with propagated clocks from CTS on (set_propagated_clock [all_clocks]); then the
# clock transition above is ignored and PC's slew and edge come from the port, in the port's
# (the kit's) thresholds: 50 % for the edge, 20-80 % for the slew. The ramp of R = 25 ns has its
# 50 % point 0.4 R = 10 ns after its 10 % point and a 20-80 % time of 0.6 R = 15 ns. The source
# latency puts the port's edge there, the (ideal-only) network latency takes it back for ideal
# clocks; propagated, the threshold conversion to the adiabatic Liberty's 10 % does (docs/orfs.md).
set_clock_latency -source 10 [get_clocks {pc0 pc1 pc2 pc3}]
set_clock_latency -10 [get_clocks {pc0 pc1 pc2 pc3}]
set_input_transition 15 [get_ports {pc0 pc1 pc2 pc3}]
# din is latched by if_sync while pc3 is low; dout is caught by if_sense while pc0 is high
set_input_delay 10 -clock pc3 -clock_fall [get_ports din]
set_output_delay 10 -clock pc0 [get_ports dout]
