# Route the chain's data nets with OpenROAD. The placement, the supplies and the four power-clock
# phases come by construction in the DEF (etchphase chain); only regular nets are routed here.
#   openroad -exit flow/chain/route.tcl    with env: CHAIN_DEF, CHAIN_LEF, OUT_DEF, [THREADS]
set pdk $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef
read_lef $pdk/sg13g2_tech.lef
read_lef $pdk/sg13g2_stdcell.lef      ;# for the kit's CoreSite
read_lef $::env(CHAIN_LEF)
read_def $::env(CHAIN_DEF)
source $::env(FLOW_HOME)/platforms/ihp-sg13g2/make_tracks.tcl
set threads [expr {[info exists ::env(THREADS)] ? $::env(THREADS) : 4}]
set_thread_count $threads
set_routing_layers -signal Metal2-Metal5
global_route -verbose
detailed_route -verbose 1 -output_drc $::env(OUT_DEF).drc.rpt
set n [detailed_route_num_drvs]
puts "ETCHPHASE detailed route violations: $n"
write_def $::env(OUT_DEF)
# The block's abstract for a user's floorplan: outline, pins, and the routed layers as obstruction.
if {[info exists ::env(OUT_LEF)]} {
    write_abstract_lef -bloat_occupied_layers $::env(OUT_LEF)
}
