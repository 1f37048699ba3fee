# Place double-height adiabatic cells beside the kit's sg13g2_stdcell cells with OpenROAD's own
# floorplan and placer, lay the Metal1 followpin rails with pdngen, and check every cell's supply
# pins against the rail under them (the rail check of ../shared/design/kit-notes.md).
#   openroad -exit flow/openroad/place_mix.tcl
# env: MIX_VERILOG, MIX_TOP, MIX_LEFS (space-separated), MIX_OUT (DEF), [PDN_KEEP_ADB_ROWS=1]
#      [MOVE_INST=name] (planted fault: shift that instance up by one CoreSite row after placement)
# Prints "ETCHPHASE rows ...", "ETCHPHASE placement ..." and one "ETCHPHASE RAIL-BAD ..." per pin whose
# rail carries another net, then "ETCHPHASE rail check: N pins, M wrong".
set kit $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef
read_lef $kit/sg13g2_tech.lef
read_lef $kit/sg13g2_stdcell.lef
foreach lef $::env(MIX_LEFS) { read_lef $lef }
read_verilog $::env(MIX_VERILOG)
link_design $::env(MIX_TOP)

# CoreSite rows with AdbSite rows (0.48 x 7.56) on every other one: OpenROAD starts them on the
# CoreSite rows whose bottom rail is VSS, so a VSS-VDD-VSS cell fits in R0 and MX alike.
initialize_floorplan -die_area {0 0 60.48 60.48} -core_area {4.8 7.56 55.68 52.92} \
    -site CoreSite -additional_sites AdbSite
source $::env(FLOW_HOME)/platforms/ihp-sg13g2/make_tracks.tcl
set block [ord::get_db_block]
set nrow(CoreSite) 0; set nrow(AdbSite) 0
foreach r [$block getRows] { incr nrow([[$r getSite] getName]) }
puts "ETCHPHASE rows: CoreSite $nrow(CoreSite), AdbSite $nrow(AdbSite)"

place_pins -hor_layers Metal3 -ver_layers Metal2
global_placement -density 0.5
detailed_placement
set cp [catch {check_placement -verbose} err]
puts "ETCHPHASE placement: [llength [$block getInsts]] instances, check_placement [expr {$cp ? "FAILED: $err" : "clean"}]"

if {[info exists ::env(MOVE_INST)]} {
    set i [$block findInst $::env(MOVE_INST)]
    set loc [$i getLocation]
    $i setLocation [lindex $loc 0] [expr {[lindex $loc 1] + 3780}]
    puts "ETCHPHASE planted: $::env(MOVE_INST) moved up by one CoreSite row"
}

# pdngen's followpins follow every row. With the AdbSite rows present it lays rails by their
# orientation too (the kit-notes trap); remove them for pdngen and put them back after.
set saved {}
if {![info exists ::env(PDN_KEEP_ADB_ROWS)]} {
    foreach r [$block getRows] {
        if {[[$r getSite] getName] eq "AdbSite"} {
            lappend saved [list [$r getName] [$r getSite] {*}[$r getOrigin] [$r getOrient] [$r getDirection] \
                [$r getSiteCount] [$r getSpacing]]
            odb::dbRow_destroy $r
        }
    }
}
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name CORE -power VDD -ground VSS
define_pdn_grid -name grid -voltage_domains CORE
add_pdn_stripe -grid grid -layer Metal1 -width 0.44 -followpins
pdngen
foreach s $saved {
    lassign $s name site x y orient dir count spacing
    odb::dbRow_create $block $name $site $x $y $orient $dir $count $spacing
}

# The rail check: each Metal1 VDD/VSS pin shape of every instance against the followpin rail that
# covers its centre line.
set rails {}
foreach net [$block getNets] {
    if {![$net isSpecial]} { continue }
    foreach sw [$net getSWires] {
        foreach w [$sw getWires] {
            if {[$w isVia] || [[$w getTechLayer] getName] ne "Metal1"} { continue }
            lappend rails [list [$net getName] [$w xMin] [$w yMin] [$w xMax] [$w yMax]]
        }
    }
}
# A master's pin box in the design's coordinates (rows hold R0, MX, MY and R180 only).
proc place_box {inst box} {
    set bb [$inst getBBox]
    set ix0 [$bb xMin]; set iy0 [$bb yMin]; set ix1 [$bb xMax]; set iy1 [$bb yMax]
    set x0 [$box xMin]; set y0 [$box yMin]; set x1 [$box xMax]; set y1 [$box yMax]
    switch [$inst getOrient] {
        R0   { return [list [expr {$ix0 + $x0}] [expr {$iy0 + $y0}] [expr {$ix0 + $x1}] [expr {$iy0 + $y1}]] }
        MX   { return [list [expr {$ix0 + $x0}] [expr {$iy1 - $y1}] [expr {$ix0 + $x1}] [expr {$iy1 - $y0}]] }
        MY   { return [list [expr {$ix1 - $x1}] [expr {$iy0 + $y0}] [expr {$ix1 - $x0}] [expr {$iy0 + $y1}]] }
        R180 { return [list [expr {$ix1 - $x1}] [expr {$iy1 - $y1}] [expr {$ix1 - $x0}] [expr {$iy1 - $y0}]] }
        default { error "[$inst getName]: orientation [$inst getOrient] not on a row" }
    }
}
set npins 0; set nbad 0
foreach inst [$block getInsts] {
    set t [$inst getTransform]
    foreach it [$inst getITerms] {
        set mt [$it getMTerm]
        set pin [$mt getName]
        if {$pin ni {VDD VSS}} { continue }
        foreach mp [$mt getMPins] {
            foreach box [$mp getGeometry] {
                if {[[$box getTechLayer] getName] ne "Metal1"} { continue }
                lassign [place_box $inst $box] bx0 by0 bx1 by1
                # Only the horizontal rail shapes (wider than tall) sit on followpins.
                if {$bx1 - $bx0 <= $by1 - $by0} { continue }
                incr npins
                set cx [expr {($bx0 + $bx1) / 2}]
                set cy [expr {($by0 + $by1) / 2}]
                set under {}
                foreach rl $rails {
                    lassign $rl n x0 y0 x1 y1
                    if {$cx >= $x0 && $cx <= $x1 && $cy >= $y0 && $cy <= $y1} { lappend under $n }
                }
                if {[llength $under] != 1 || [lindex $under 0] ne $pin} {
                    incr nbad
                    puts "ETCHPHASE RAIL-BAD [$inst getName] ([[$inst getMaster] getName]) pin $pin at y [expr {$cy / 1000.0}] um: rail [expr {[llength $under] ? [join $under ,] : "none"}]"
                }
            }
        }
    }
}
puts "ETCHPHASE rail check: $npins pins, $nbad wrong"
write_def $::env(MIX_OUT)
