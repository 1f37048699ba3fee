# The kit's CMOS shift register for the comparison of reports/chain.md: N x sg13g2_dfrbp_1 in a
# chain (the Verilog written by flow/chain/cmos_reg.py), placed, clock tree (CTS with kit buffers),
# routed by plain OpenROAD in the kit's CoreSite rows.
#   openroad -exit flow/chain/cmos_reg.tcl   env: OUT, TOP, VERILOG, CORE_UM, THREADS
set kit $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set out $::env(OUT)
set top $::env(TOP)
set_thread_count $::env(THREADS)

read_lef $kit/lef/sg13g2_tech.lef
read_lef $kit/lef/sg13g2_stdcell.lef
read_liberty $kit/lib/sg13g2_stdcell_typ_1p20V_25C.lib
read_verilog $::env(VERILOG)
link_design $top

set c $::env(CORE_UM)
set m 2.4
initialize_floorplan -die_area "0 0 [expr {$c + 2 * $m}] [expr {$c + 2 * $m}]" \
  -core_area "$m $m [expr {$c + $m}] [expr {$c + $m}]" -site CoreSite
source $::env(FLOW_HOME)/platforms/ihp-sg13g2/make_tracks.tcl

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
global_placement -density 0.6
detailed_placement

source $::env(FLOW_HOME)/platforms/ihp-sg13g2/setRC.tcl
create_clock -name clk -period 100 [get_ports clk]
set_propagated_clock [all_clocks]
clock_tree_synthesis -root_buf sg13g2_buf_4 -buf_list {sg13g2_buf_1 sg13g2_buf_2 sg13g2_buf_4}
detailed_placement
check_placement -verbose
filler_placement {sg13g2_fill_2 sg13g2_fill_1}
check_placement -verbose

set_routing_layers -signal Metal2-Metal5
global_route -verbose
detailed_route -verbose 1 -output_drc $out/route_drc.rpt
puts "ETCHPHASE detailed route violations: [detailed_route_num_drvs]"

set n 0
foreach inst [[ord::get_db_block] getInsts] {
  set master [[$inst getMaster] getName]
  if {![info exists cnt($master)]} { set cnt($master) 0 }
  incr cnt($master)
}
foreach k [lsort [array names cnt]] { puts "ETCHPHASE instances $k $cnt($k)" }
write_def $out/$top.def
write_verilog $out/${top}_routed.v
