# The test chip's top (chip_top, Verilog written by flow/chip/desc.py): the sg13g2_io pad ring as
# the ihp-sg13g2 platform's pad.tcl places it (make_io_sites, place_pads, place_corners,
# place_io_fill, connect_by_abutment, place_bondpad), the two blocks at fixed places in the core,
# and every core net (pad core-side pin to block pin, the blocks' supplies included) routed by
# OpenROAD's global and detailed router.
#   openroad -exit flow/chip/top.tcl
#   env: OUT, VERILOG, BLOCK_LEFS, DIE, IO_LENGTH, IO_OFFSET, BONDPAD, PADS_{SOUTH,EAST,NORTH,WEST},
#        PLACE (inst x y ...), THREADS
set kit $::env(PDK_ROOT)/ihp-sg13g2/libs.ref
set plat $::env(FLOW_HOME)/platforms/ihp-sg13g2
set out $::env(OUT)
set_thread_count $::env(THREADS)

read_lef $kit/sg13g2_stdcell/lef/sg13g2_tech.lef
read_lef $kit/sg13g2_stdcell/lef/sg13g2_stdcell.lef
read_lef $::env(IO_LEF)
read_lef $plat/lef/bondpad_70x70.lef
foreach l $::env(BLOCK_LEFS) { read_lef $l }
read_verilog $::env(VERILOG)
link_design chip_top

set die $::env(DIE)
set c [expr {$::env(IO_OFFSET) + $::env(IO_LENGTH)}]
initialize_floorplan -die_area "0 0 $die $die" -core_area "$c $c [expr {$die - $c}] [expr {$die - $c}]" -site CoreSite
source $plat/make_tracks.tcl

# the pad ring (platform pad.tcl)
add_global_connection -net {VDD} -pin_pattern {^vdd$} -power
add_global_connection -net {VSS} -pin_pattern {^vss$} -ground
add_global_connection -net {IOVDD} -pin_pattern {^iovdd$} -power
add_global_connection -net {IOVSS} -pin_pattern {^iovss$} -ground
global_connect
make_fake_io_site -name IOLibSite -width 1 -height $::env(IO_LENGTH)
make_fake_io_site -name IOLibCSite -width $::env(IO_LENGTH) -height $::env(IO_LENGTH)
make_io_sites -horizontal_site IOLibSite -vertical_site IOLibSite -corner_site IOLibCSite -offset $::env(IO_OFFSET)
place_pads -row IO_SOUTH $::env(PADS_SOUTH)
place_pads -row IO_EAST $::env(PADS_EAST)
place_pads -row IO_NORTH $::env(PADS_NORTH)
place_pads -row IO_WEST $::env(PADS_WEST)
place_corners sg13g2_Corner
set iofill {sg13g2_Filler10000 sg13g2_Filler4000 sg13g2_Filler2000 sg13g2_Filler1000 sg13g2_Filler400 sg13g2_Filler200}
foreach row {IO_NORTH IO_EAST IO_SOUTH IO_WEST} { place_io_fill -row $row {*}$iofill }
connect_by_abutment
place_bondpad -bond bondpad_70x70 sg13g2_IOPad* -offset "5.0 [expr {-1.0 * $::env(BONDPAD)}]"
remove_io_rows

# place_bondpad made every pad net special, with a top-level terminal on the bond pad. A net that
# goes on into the core (an analog pad's: supplies, inductors, phases) is routed by the detailed
# router from the pad's core-side pin: take it off the bond pad (the bond pad touches the pad's
# pad pin in the layout), drop its terminal and make it an ordinary net again.
set block [ord::get_db_block]
foreach net [$block getNets] {
  set core 0
  foreach it [$net getITerms] {
    set m [[$it getInst] getMaster]
    if {[$m getType] == "BLOCK"} { set core 1 }
  }
  if {!$core} { continue }
  foreach it [$net getITerms] {
    if {[[[$it getInst] getMaster] getName] == "bondpad_70x70"} { $it disconnect }
  }
  foreach bt [$net getBTerms] { odb::dbBTerm_destroy $bt }
  $net clearSpecial
  $net setWireType ROUTED
}

# the blocks, fixed
set dbu [$block getDbUnitsPerMicron]
foreach {name x y} $::env(PLACE) {
  set inst [$block findInst $name]
  if {$inst == "NULL"} { puts "ETCHPHASE error: no instance $name"; exit 1 }
  $inst setOrient R0
  $inst setLocation [expr {round($x * $dbu)}] [expr {round($y * $dbu)}]
  $inst setPlacementStatus FIRM
}
# no standard cell is placed in the top: its rows only carry the routing tracks
foreach row [$block getRows] { if {[$row getSite] != "NULL" && [[$row getSite] getName] == "CoreSite"} { odb::dbRow_destroy $row } }

foreach inst [$block getInsts] {
  set master [[$inst getMaster] getName]
  if {![info exists cnt($master)]} { set cnt($master) 0 }
  incr cnt($master)
}
foreach k [lsort [array names cnt]] { puts "ETCHPHASE instances $k $cnt($k)" }

# The router keeps out of the pad ring: routing obstructions over the ring on every routing
# layer, up to 3 um short of the pads' core edge, where their core-side pins end (without them the
# router took the short way through the ring's own metal: shorts with IOVSS, IOVDD).
set tech [ord::get_db_tech]
set lo [expr {round(($c - 3.0) * $dbu)}]
set hi [expr {round(($die - $c + 3.0) * $dbu)}]
set d [expr {round($die * $dbu)}]
foreach lname {Metal2 Metal3 Metal4 Metal5} {
  set layer [$tech findLayer $lname]
  foreach {x1 y1 x2 y2} [list 0 0 $d $lo  0 $hi $d $d  0 $lo $lo $hi  $hi $lo $d $hi] {
    odb::dbObstruction_create $block $layer $x1 $y1 $x2 $y2
  }
}

if {$::env(ROUTE) == "1"} {
  set_routing_layers -signal Metal2-Metal5
  global_route -verbose -allow_congestion
  detailed_route -verbose 1 -output_drc $out/route_drc.rpt {*}[expr {[info exists ::env(DRT_ITERS)] ? "-droute_end_iter $::env(DRT_ITERS)" : ""}]
  puts "ETCHPHASE detailed route violations: [detailed_route_num_drvs]"
}
write_def $out/chip_top.def
