# Place and route cmos_block (flow/block/cmos_block.v) with plain OpenROAD: kit cells + the
# etchphase CMOS interface cells (lib/lef, lib/liberty) in CoreSite rows.
#   openroad -exit flow/block/pnr.tcl     env: OUT (directory), THREADS, REPO, CORE_W, CORE_H
set repo $::env(REPO)
set out $::env(OUT)
set kit $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set threads [expr {[info exists ::env(THREADS)] ? $::env(THREADS) : 4}]
set_thread_count $threads

read_lef $kit/lef/sg13g2_tech.lef
read_lef $kit/lef/sg13g2_stdcell.lef
read_lef $repo/lib/lef/etchphase_cmos.lef
read_liberty $kit/lib/sg13g2_stdcell_typ_1p20V_25C.lib
read_liberty $repo/lib/liberty/etchphase_cmos_typ_1p20V_25C.lib
read_verilog $repo/flow/block/cmos_block.v
link_design cmos_block

# floorplan: core CORE_W x CORE_H um, 2.4 um margin; rows of CoreSite
set cw $::env(CORE_W)
set ch $::env(CORE_H)
set m 2.4
initialize_floorplan -die_area "0 0 [expr {$cw + 2 * $m}] [expr {$ch + 2 * $m}]" \
  -core_area "$m $m [expr {$cw + $m}] [expr {$ch + $m}]" -site CoreSite
source $::env(FLOW_HOME)/platforms/ihp-sg13g2/make_tracks.tcl

# supplies: Metal1 rails on the rows, Metal4 straps, pins on the straps
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name CORE -power VDD -ground VSS
define_pdn_grid -name grid -voltage_domains CORE -pins Metal4
add_pdn_stripe -grid grid -layer Metal1 -width 0.44 -followpins
add_pdn_stripe -grid grid -layer Metal4 -width 1.6 -pitch 19.2 -offset 4.8
add_pdn_connect -grid grid -layers {Metal1 Metal4}
pdngen

place_pins -hor_layers Metal3 -ver_layers Metal2
global_placement -density 0.55
detailed_placement
check_placement -verbose
# fill cells only (kit notes: decap next to and2 gave an M1.b)
filler_placement {sg13g2_fill_2 sg13g2_fill_1}
check_placement -verbose

set_routing_layers -signal Metal2-Metal5
global_route -verbose
detailed_route -verbose 1 -output_drc $out/route_drc.rpt
puts "ETCHPHASE detailed route violations: [detailed_route_num_drvs]"

# the placement report: instances per master
set n 0
foreach inst [[ord::get_db_block] getInsts] {
  set master [[$inst getMaster] getName]
  if {![info exists cnt($master)]} { set cnt($master) 0 }
  incr cnt($master)
  incr n
}
foreach k [lsort [array names cnt]] { puts "ETCHPHASE instances $k $cnt($k)" }

write_def $out/cmos_block.def
write_verilog $out/cmos_block_routed.v
# timing of the routed block (wire parasitics estimated by the platform's RC)
source $::env(FLOW_HOME)/platforms/ihp-sg13g2/setRC.tcl
estimate_parasitics -global_routing
create_clock -name clk_a -period 10 [get_ports clk_a]
create_clock -name clk_b -period 10 [get_ports clk_b]
create_clock -name pc -period 40 [get_ports {pc0 pc1 pc2}]
create_clock -name sen -period 40 [get_ports sense_en]
set_input_delay 1 -clock clk_a [get_ports {sel rst_n en0 en1 en2 din}]
set_output_delay 1 -clock clk_a [get_ports {dout0 dout1 dout2 parity}]
# no clock tree: the clocks run through the cells as placed (clock mux, clock gate), propagated
set_propagated_clock [all_clocks]
report_checks -path_delay max -format full_clock_expanded -digits 3 > $out/sta_max.rpt
report_checks -path_delay min -format full_clock_expanded -digits 3 > $out/sta_min.rpt
# a path through each kind of interface cell: clock mux -> clock gate -> flop -> if_sync, and
# if_sync -> if_sense -> flop
report_checks -path_delay max -format full_clock_expanded -to [get_pins u_sync0/D] -digits 3 > $out/sta_to_sync.rpt
report_checks -path_delay max -format full_clock_expanded -through [get_pins u_sense0/Q] -to [get_pins u_out0/D] \
  -digits 3 > $out/sta_through_sense.rpt
report_check_types -violators > $out/sta_violators.rpt
