# The chip's CMOS reference block (cmos_ref, Verilog written by flow/chip/desc.py): the kit's
# sg13g2_dfrbp_1 shift register clocked through cmos_clkmux2 -> cmos_icg -> sg13g2_buf_8, placed
# and routed by plain OpenROAD in CoreSite rows. No resizing, no buffering, no clock tree: the
# routed netlist is the description's plus fill cells (which have no devices), so the CDL written
# from the description is the block's netlist.
#   openroad -exit flow/chip/ref.tcl   env: OUT, VERILOG, ETCHPHASE_LEF, ETCHPHASE_LIB, CORE_W, CORE_H, THREADS
set kit $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set out $::env(OUT)
set_thread_count $::env(THREADS)

read_lef $kit/lef/sg13g2_tech.lef
read_lef $kit/lef/sg13g2_stdcell.lef
read_lef $::env(ETCHPHASE_LEF)
read_liberty $kit/lib/sg13g2_stdcell_typ_1p20V_25C.lib
read_liberty $::env(ETCHPHASE_LIB)
read_verilog $::env(VERILOG)
link_design cmos_ref

set cw $::env(CORE_W)
set ch $::env(CORE_H)
set m 2.4
initialize_floorplan -die_area "0 0 [expr {$cw + 2 * $m}] [expr {$ch + 2 * $m}]" \
  -core_area "$m $m [expr {$cw + $m}] [expr {$ch + $m}]" -site CoreSite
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

# signal pins on the block's right edge (Metal3), where the chip's router reaches them
set_io_pin_constraint -region right:* -pin_names {clk0 clk1 sel en din dout}
place_pins -hor_layers Metal3 -ver_layers Metal2 -min_distance 2
global_placement -density 0.6
detailed_placement
check_placement -verbose
filler_placement {sg13g2_fill_2 sg13g2_fill_1}
check_placement -verbose

set_routing_layers -signal Metal2-Metal5
global_route -verbose
detailed_route -verbose 1 -output_drc $out/route_drc.rpt
puts "ETCHPHASE detailed route violations: [detailed_route_num_drvs]"
foreach inst [[ord::get_db_block] getInsts] {
  set master [[$inst getMaster] getName]
  if {![info exists cnt($master)]} { set cnt($master) 0 }
  incr cnt($master)
}
foreach k [lsort [array names cnt]] { puts "ETCHPHASE instances $k $cnt($k)" }
write_def $out/cmos_ref.def
write_verilog $out/cmos_ref_routed.v
write_abstract_lef -bloat_occupied_layers $out/cmos_ref.lef
