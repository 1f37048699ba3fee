# etchphase in OpenROAD-flow-scripts: the procedures the hooks of lib/etchphase.mk call.
# Sourced by lib/orfs/{floorplan,tapcell,pdn_pre,pdn_post,phases}.tcl; see docs/template.md
# ("In OpenROAD-flow-scripts") for what each does and why.
#
# The adiabatic band: the double-height cells (SITE AdbSite) sit in a band of AdbSite rows at the
# bottom of the core, with no CoreSite rows in it; kit and etchphase CMOS cells sit in the CoreSite
# rows above. Every band row carries the four phase tracks (Metal3) from end to end; the phases
# come down four Metal4 spines at the left of the core from pins on the die's top edge.
#
# Environment (lib/etchphase.mk sets the defaults):
#   ETCHPHASE_PHASES     phase nets in phase order (pc0 pc1 pc2 pc3): phase k on track k
#   ETCHPHASE_ADB_ROWS   band height in AdbSite rows, or "auto" (from the cells' area)
#   ETCHPHASE_ADB_UTIL   band utilisation for "auto" (0.5)
#   ETCHPHASE_TAP_PITCH  um between adb_tap cells in a band row (LU.a/LU.b: 20 um to a tie)
#   ETCHPHASE_PLANT      planted faults for the tests only: wrong_track=N (the N-th adiabatic instance
#                        by name gets its PC Via2 on the next phase's track), pdn_via_on_pin=N (a VDD
#                        via onto its Y pin)

namespace eval etchphase {
    variable track_um {2.94 3.36 4.20 4.62}   ;# phase track centres above a band row's bottom (docs/template.md)
    variable track_w_um 0.20
    variable adb_site AdbSite
    variable core_site CoreSite
}

proc etchphase::env {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} { return $::env($name) }
    return $default
}

proc etchphase::fail {msg} {
    # one line, and the ORFS step stops
    puts "ETCHPHASE ERROR: $msg"
    error "etchphase: $msg"
}

proc etchphase::dbu {um} {
    return [expr {round($um * [[ord::get_db_block] getDbUnitsPerMicron])}]
}

proc etchphase::is_adb_master {m} {
    set s [$m getSite]
    return [expr {$s ne "NULL" && $s ne "" && [$s getName] eq $etchphase::adb_site}]
}

proc etchphase::phase_nets {} {
    return [etchphase::env ETCHPHASE_PHASES {pc0 pc1 pc2 pc3}]
}

# Every adiabatic logic instance (an AdbSite master with a PC pin) and its phase index.
proc etchphase::pc_users {} {
    set block [ord::get_db_block]
    set names [etchphase::phase_nets]
    set out {}
    foreach inst [$block getInsts] {
        if {![etchphase::is_adb_master [$inst getMaster]]} { continue }
        set it [$inst findITerm PC]
        if {$it eq "NULL" || $it eq ""} { continue }
        set net [$it getNet]
        if {$net eq "NULL" || $net eq ""} { etchphase::fail "[$inst getName] ([[$inst getMaster] getName]): pin PC unconnected" }
        set k [lsearch -exact $names [$net getName]]
        if {$k < 0} {
            etchphase::fail "[$inst getName] ([[$inst getMaster] getName]): PC on net [$net getName], not one of ETCHPHASE_PHASES ($names)"
        }
        lappend out [list $inst $k]
    }
    return [lsort -command {apply {{a b} {string compare [[lindex $a 0] getName] [[lindex $b 0] getName]}}} $out]
}

# Floorplan: adiabatic instances and the nets at their pins are dont_touch (no buffer, resize or
# removal by the resizer), so are instances without an output pin (eliminate_dead_logic would
# remove them), phase nets are special (no buffering, no routing, no clock tree).
proc etchphase::protect {} {
    set block [ord::get_db_block]
    set n 0; set nn 0
    foreach inst [$block getInsts] {
        if {![etchphase::is_adb_master [$inst getMaster]]} { continue }
        $inst setDoNotTouch 1; incr n
        foreach it [$inst getITerms] {
            set net [$it getNet]
            if {$net eq "NULL" || $net eq "" || [$net getSigType] in {POWER GROUND}} { continue }
            if {![$net isDoNotTouch]} { $net setDoNotTouch 1; incr nn }
        }
    }
    # cells without an output (pcg_clamp_gs, pcg_clamp_ref: PH is inout) are dead logic to the
    # floorplan step's eliminate_dead_logic, which removes them: keep them
    set nkeep 0
    foreach inst [$block getInsts] {
        if {[$inst isDoNotTouch]} { continue }
        set out 0
        foreach mt [[$inst getMaster] getMTerms] {
            if {[$mt getSigType] ni {POWER GROUND} && [$mt getIoType] in {OUTPUT}} { set out 1; break }
        }
        if {!$out} { $inst setDoNotTouch 1; incr nkeep }
    }
    set np 0
    foreach name [etchphase::phase_nets] {
        set net [$block findNet $name]
        if {$net eq "NULL" || $net eq ""} { continue }
        $net setSpecial
        $net setDoNotTouch 1
        incr np
    }
    puts "ETCHPHASE protect: $n adiabatic instances, $nn nets dont_touch, $nkeep instances without an output kept, $np phase nets special"
}

proc etchphase::rows_of {site} {
    set out {}
    foreach r [[ord::get_db_block] getRows] {
        if {[[$r getSite] getName] eq $site} { lappend out $r }
    }
    return [lsort -command {apply {{a b} {expr {[lindex [$a getOrigin] 1] - [lindex [$b getOrigin] 1]}}}} $out]
}

proc etchphase::row_rect {r} {
    set bb [$r getBBox]
    return [list [$bb xMin] [$bb yMin] [$bb xMax] [$bb yMax]]
}

# Tapcell step: keep the band (the lowest N AdbSite rows), remove every other AdbSite row and the
# CoreSite rows under the band, place adb_tap at both ends of every band row and every
# ETCHPHASE_TAP_PITCH um between. The band rows are recorded in the block (property).
proc etchphase::make_band {} {
    set block [ord::get_db_block]
    set adb [etchphase::rows_of $etchphase::adb_site]
    set area 0; set nadb 0
    foreach inst [$block getInsts] {
        if {[etchphase::is_adb_master [$inst getMaster]]} {
            set m [$inst getMaster]
            set area [expr {$area + double([$m getWidth]) * [$m getHeight]}]
            incr nadb
        }
    }
    set want [etchphase::env ETCHPHASE_ADB_ROWS auto]
    if {$want eq "auto"} {
        if {$nadb == 0} { set want 0 } else {
            if {![llength $adb]} { etchphase::fail "$nadb AdbSite instances but no AdbSite rows (ADDITIONAL_SITES = AdbSite?)" }
            lassign [etchphase::row_rect [lindex $adb 0]] x0 y0 x1 y1
            set util [etchphase::env ETCHPHASE_ADB_UTIL 0.5]
            set want [expr {int(ceil($area / ($util * double($x1 - $x0) * ($y1 - $y0))))}]
        }
    }
    if {$want > [llength $adb]} {
        etchphase::fail "the band needs $want AdbSite rows, the core has [llength $adb] (larger die or ETCHPHASE_ADB_ROWS)"
    }
    set band [lrange $adb 0 [expr {$want - 1}]]
    foreach r [lrange $adb $want end] { odb::dbRow_destroy $r }
    set ncut 0
    if {[llength $band]} {
        set by0 [lindex [etchphase::row_rect [lindex $band 0]] 1]
        set by1 [lindex [etchphase::row_rect [lindex $band end]] 3]
        foreach r [etchphase::rows_of $etchphase::core_site] {
            lassign [etchphase::row_rect $r] x0 y0 x1 y1
            if {$y0 < $by1 && $y1 > $by0} { odb::dbRow_destroy $r; incr ncut }
        }
        etchphase::set_band $by0 $by1
    } else {
        etchphase::set_band 0 0
    }
    # taps
    set tap [[ord::get_db] findMaster adb_tap]
    if {$tap eq "NULL" || $tap eq ""} { etchphase::fail "no master adb_tap (ADDITIONAL_LEFS?)" }
    set tw [$tap getWidth]
    set site_w [[[lindex [concat $band [etchphase::rows_of $etchphase::core_site]] 0] getSite] getWidth]
    set pitch [etchphase::dbu [etchphase::env ETCHPHASE_TAP_PITCH 30.0]]
    set ntap 0; set i 0
    foreach r $band {
        lassign [etchphase::row_rect $r] x0 y0 x1 y1
        set xs {}
        for {set x $x0} {$x + $tw <= $x1} {set x [expr {$x + $pitch - ($pitch % $site_w)}]} { lappend xs $x }
        set xe [expr {$x1 - $tw}]
        if {[lindex $xs end] < $xe} { lappend xs $xe }
        foreach x $xs {
            set inst [odb::dbInst_create $block $tap "ETCHPHASE_TAP_${i}_$ntap"]
            $inst setOrient [$r getOrient]
            $inst setLocation $x $y0
            $inst setPlacementStatus LOCKED
            incr ntap
        }
        incr i
    }
    puts "ETCHPHASE band: [llength $band] AdbSite rows ($nadb adiabatic instances, [format %.1f [expr {$area / 1e6}]] um2), [expr {[llength $adb] - [llength $band]}] AdbSite rows removed, $ncut CoreSite rows under the band removed, $ntap adb_tap placed"
}

proc etchphase::set_band {y0 y1} {
    set block [ord::get_db_block]
    foreach {k v} [list etchphase_band_y0 $y0 etchphase_band_y1 $y1] {
        set p [odb::dbIntProperty_find $block $k]
        if {$p eq "NULL" || $p eq ""} { odb::dbIntProperty_create $block $k $v } else { $p setValue $v }
    }
}

proc etchphase::band {} {
    set block [ord::get_db_block]
    set p0 [odb::dbIntProperty_find $block etchphase_band_y0]
    set p1 [odb::dbIntProperty_find $block etchphase_band_y1]
    if {$p0 eq "NULL" || $p0 eq "" || $p1 eq "NULL" || $p1 eq ""} { etchphase::fail "no band recorded (TAPCELL_TCL is lib/orfs/tapcell.tcl?)" }
    return [list [$p0 getValue] [$p1 getValue]]
}

# PDN: pdngen's followpins follow the rows (with AdbSite rows present it puts VDD where VSS must
# be: kit-notes). Before pdngen: take the AdbSite rows out and put CoreSite rows (R0, MX) in the
# band, so the followpins are VSS at every band row's bottom and top and VDD in its middle.
proc etchphase::pdn_pre {} {
    set block [ord::get_db_block]
    set ::etchphase::saved_adb {}
    set ::etchphase::temp_core {}
    set cs [etchphase::rows_of $etchphase::core_site]
    if {![llength $cs]} { etchphase::fail "no CoreSite rows" }
    set core_site [[lindex $cs 0] getSite]
    set h [$core_site getHeight]
    # dont_touch instances are skipped by global_connect (ODB-0383): lift it for pdngen's step
    set ::etchphase::untouched {}
    foreach inst [$block getInsts] {
        if {[$inst isDoNotTouch]} { $inst setDoNotTouch 0; lappend ::etchphase::untouched $inst }
    }
    set i 0
    foreach r [etchphase::rows_of $etchphase::adb_site] {
        lassign [$r getOrigin] x y
        lappend ::etchphase::saved_adb [list [$r getName] [$r getSite] $x $y [$r getOrient] [$r getDirection] [$r getSiteCount] [$r getSpacing]]
        set n [expr {[$r getSiteCount] * [$r getSpacing] / [$core_site getWidth]}]
        foreach {dy o} [list 0 R0 $h MX] {
            lappend ::etchphase::temp_core [odb::dbRow_create $block "ETCHPHASE_PDNROW_$i" $core_site $x [expr {$y + $dy}] $o HORIZONTAL $n [$core_site getWidth]]
            incr i
        }
        odb::dbRow_destroy $r
    }
    puts "ETCHPHASE pdn: [llength $::etchphase::saved_adb] AdbSite rows set aside, $i CoreSite rows in the band for pdngen"
}

# After pdngen: the band's rows back; no PDN via inside the band (a TopMetal1 strap's via stack
# would land Metal2..Metal5 on a cell's pins or phase tracks): the band's rails are fed at the core
# ring at both ends (the planted fault pdn_via_on_pin puts one back, on a cell pin: lib/orfs/phases.tcl).
proc etchphase::pdn_post {} {
    set block [ord::get_db_block]
    foreach r $::etchphase::temp_core { odb::dbRow_destroy $r }
    foreach inst $::etchphase::untouched { $inst setDoNotTouch 1 }
    foreach s $::etchphase::saved_adb {
        lassign $s name site x y orient dir count spacing
        odb::dbRow_create $block $name $site $x $y $orient $dir $count $spacing
    }
    lassign [etchphase::band] by0 by1
    set core [$block getCoreArea]
    set cx0 [$core xMin]; set cx1 [$core xMax]
    set nvia 0
    if {$by1 > $by0} {
        foreach net [$block getNets] {
            if {[$net getSigType] ni {POWER GROUND}} { continue }
            foreach sw [$net getSWires] {
                foreach b [$sw getWires] {
                    # the stacks' vias and the pads pdngen draws between them (Metal2..Metal5)
                    if {![$b isVia] && [[$b getTechLayer] getName] ni {Metal2 Metal3 Metal4 Metal5}} { continue }
                    set x [expr {([$b xMin] + [$b xMax]) / 2}]
                    set y [expr {([$b yMin] + [$b yMax]) / 2}]
                    if {$x > $cx0 && $x < $cx1 && $y >= $by0 && $y <= $by1} {
                        odb::dbSBox_destroy $b
                        incr nvia
                    }
                }
            }
        }
    }
    puts "ETCHPHASE pdn: AdbSite rows back, $nvia PDN vias inside the band removed"
}

proc etchphase::get_via {name cut lo hi} {
    # a block via: cut 0.19 square; lo/hi {layer hx hy}: half sizes of the metal boxes (dbu)
    set block [ord::get_db_block]
    set v [$block findVia $name]
    if {$v ne "NULL" && $v ne ""} { return $v }
    set tech [[ord::get_db] getTech]
    set v [odb::dbVia_create $block $name]
    set c [etchphase::dbu 0.095]
    odb::dbBox_create $v [$tech findLayer $cut] -$c -$c $c $c
    foreach m [list $lo $hi] {
        lassign $m layer hx hy
        odb::dbBox_create $v [$tech findLayer $layer] -$hx -$hy $hx $hy
    }
    return $v
}

proc etchphase::plant {what} {
    foreach p [etchphase::env ETCHPHASE_PLANT {}] {
        lassign [split $p =] k v
        if {$k eq $what} { return $v }
    }
    return ""
}

# A master's box in the design's coordinates.
proc etchphase::xform {inst box} {
    set bb [$inst getBBox]
    set ix0 [$bb xMin]; set iy0 [$bb yMin]; set ix1 [$bb xMax]; set iy1 [$bb yMax]
    set x0 [$box xMin]; set y0 [$box yMin]; set x1 [$box xMax]; set y1 [$box yMax]
    switch [$inst getOrient] {
        R0   { return [list [expr {$ix0 + $x0}] [expr {$iy0 + $y0}] [expr {$ix0 + $x1}] [expr {$iy0 + $y1}]] }
        MX   { return [list [expr {$ix0 + $x0}] [expr {$iy1 - $y1}] [expr {$ix0 + $x1}] [expr {$iy1 - $y0}]] }
        MY   { return [list [expr {$ix1 - $x1}] [expr {$iy0 + $y0}] [expr {$ix1 - $x0}] [expr {$iy0 + $y1}]] }
        R180 { return [list [expr {$ix1 - $x1}] [expr {$iy1 - $y1}] [expr {$ix1 - $x0}] [expr {$iy1 - $y0}]] }
        default { etchphase::fail "[$inst getName]: orientation [$inst getOrient] not on a row" }
    }
}

proc etchphase::pin_boxes {inst pin layer} {
    set out {}
    set mt [[$inst getMaster] findMTerm $pin]
    if {$mt eq "NULL" || $mt eq ""} { return {} }
    foreach mp [$mt getMPins] {
        foreach b [$mp getGeometry] {
            if {[[$b getTechLayer] getName] eq $layer} { lappend out [etchphase::xform $inst $b] }
        }
    }
    return $out
}

# Before global routing (after CTS, when no step moves a cell any more): the phases.
#  - every band row: the four tracks as Metal3 special wires from the row's left to right end
#    (the cells and fillers draw the same tracks; drawn here too, the track is whole before the
#    filler step and under the router);
#  - four Metal4 spines at the core's left, from the die's top edge down through the band, a Via3
#    onto their own track in every band row; the phase's top-level pin on the spine at the die edge;
#  - each adiabatic instance: one Via2 where its PC strap crosses its phase's track;
#  - each other pin on a phase net (if_sync PC, if_sense EN): a Via2 on the pin and a Metal3 stub
#    to the phase's spine with a Via3;
#  - the instances on phase nets LOCKED, the phase nets special (the routers leave them alone).
proc etchphase::phases {} {
    set block [ord::get_db_block]
    set tech [[ord::get_db] getTech]
    set m2 [$tech findLayer Metal2]; set m3 [$tech findLayer Metal3]; set m4 [$tech findLayer Metal4]
    set names [etchphase::phase_nets]
    set users [etchphase::pc_users]
    lassign [etchphase::band] by0 by1
    set core [$block getCoreArea]; set die [$block getDieArea]
    set cx0 [$core xMin]; set cx1 [$core xMax]
    set nets {}
    foreach name $names {
        set n [$block findNet $name]
        lappend nets $n
    }
    set used 0
    foreach n $nets { if {$n ne "NULL" && $n ne ""} { incr used } }
    if {![llength $users] && $used == 0} {
        puts "ETCHPHASE phases: no adiabatic instance and no phase net: nothing to do"
        return
    }
    if {$by1 <= $by0} { etchphase::fail "[llength $users] adiabatic instances but no band" }
    set hw [etchphase::dbu [expr {$etchphase::track_w_um / 2}]]
    set v2 [etchphase::get_via ETCHPHASE_V2 Via2 [list Metal2 [etchphase::dbu 0.1] [etchphase::dbu 0.145]] [list Metal3 [etchphase::dbu 0.145] [etchphase::dbu 0.1]]]
    set v3 [etchphase::get_via ETCHPHASE_V3 Via3 [list Metal3 [etchphase::dbu 0.145] [etchphase::dbu 0.1]] [list Metal4 [etchphase::dbu 0.2] [etchphase::dbu 0.145]]]
    set band_rows [etchphase::rows_of $etchphase::adb_site]
    # spines: 0.40 wide at a 0.96 pitch, the first 1.2 um inside the core's left edge
    set sw_half [etchphase::dbu 0.2]
    set spine_x {}
    for {set k 0} {$k < [llength $names]} {incr k} { lappend spine_x [expr {$cx0 + [etchphase::dbu [expr {1.2 + 0.96 * $k}]]}] }
    set ylow [expr {$by0 + [etchphase::dbu [lindex $etchphase::track_um 0]] - [etchphase::dbu 0.2]}]
    set sws {}
    for {set k 0} {$k < [llength $names]} {incr k} {
        set net [lindex $nets $k]
        if {$net eq "NULL" || $net eq ""} { etchphase::fail "phase net [lindex $names $k] (ETCHPHASE_PHASES) not in the design" }
        $net setSpecial
        $net setWildConnected
        foreach old [$net getSWires] { odb::dbSWire_destroy $old }
        set sw [odb::dbSWire_create $net ROUTED]
        lappend sws $sw
        set x [lindex $spine_x $k]
        odb::dbSBox_create $sw $m4 [expr {$x - $sw_half}] $ylow [expr {$x + $sw_half}] [$die yMax] STRIPE
        foreach r $band_rows {
            lassign [etchphase::row_rect $r] rx0 ry0 rx1 ry1
            set y [expr {$ry0 + [etchphase::dbu [lindex $etchphase::track_um $k]]}]
            odb::dbSBox_create $sw $m3 $rx0 [expr {$y - $hw}] $rx1 [expr {$y + $hw}] STRIPE
            odb::dbSBox_create $sw $v3 $x $y STRIPE
        }
        # the top-level pin: on the spine at the die's top edge
        set bt [$block findBTerm [$net getName]]
        if {$bt ne "NULL" && $bt ne ""} {
            foreach bp [$bt getBPins] { odb::dbBPin_destroy $bp }
            set bp [odb::dbBPin_create $bt]
            odb::dbBox_create $bp $m4 [expr {$x - $sw_half}] [expr {[$die yMax] - [etchphase::dbu 0.8]}] [expr {$x + $sw_half}] [$die yMax]
            $bp setPlacementStatus FIRM
            $bt setSpecial
        }
    }
    # adiabatic instances: one Via2 on the PC strap at the phase's track
    set wrong [etchphase::plant wrong_track]
    set ndrop 0
    foreach u $users {
        lassign $u inst k
        if {$wrong ne "" && $wrong == $ndrop} { set wrong [$inst getName] }
        set r [etchphase::row_of $inst $band_rows]
        set kk $k
        if {$wrong eq [$inst getName]} { set kk [expr {($k + 1) % [llength $names]}]; puts "ETCHPHASE planted: [$inst getName] PC Via2 on track $kk, its phase is $k" }
        set y [expr {$r + [etchphase::dbu [lindex $etchphase::track_um $kk]]}]
        set hit 0
        foreach b [etchphase::pin_boxes $inst PC Metal2] {
            lassign $b x0 y0 x1 y1
            if {$y - [etchphase::dbu 0.145] >= $y0 && $y + [etchphase::dbu 0.145] <= $y1 && $x1 - $x0 >= [etchphase::dbu 0.2]} {
                odb::dbSBox_create [lindex $sws $k] $v2 [expr {($x0 + $x1) / 2}] $y STRIPE
                set hit 1; break
            }
        }
        if {!$hit} { etchphase::fail "[$inst getName] ([[$inst getMaster] getName]): no PC strap across track $kk" }
        $inst setPlacementStatus LOCKED
        incr ndrop
    }
    # other pins on phase nets: a stub to the spine
    set v1 [etchphase::get_via ETCHPHASE_V1 Via1 [list Metal1 [etchphase::dbu 0.145] [etchphase::dbu 0.105]] [list Metal2 [etchphase::dbu 0.1] [etchphase::dbu 0.36]]]
    set nstub 0
    set stubs {}
    for {set k 0} {$k < [llength $names]} {incr k} {
        set net [lindex $nets $k]
        foreach it [$net getITerms] {
            set inst [$it getInst]
            if {[etchphase::is_adb_master [$inst getMaster]]} { continue }
            set pin [[$it getMTerm] getName]
            set spot [etchphase::stub_spot $inst $pin $stubs [lindex $spine_x $k] $by0 $by1]
            if {$spot eq ""} { etchphase::fail "[$inst getName] ([[$inst getMaster] getName]) pin $pin on phase [$net getName]: no place for its stub" }
            lassign $spot x y layer
            set sx0 [expr {min($x, [lindex $spine_x $k]) - [etchphase::dbu 0.145]}]
            set sx1 [expr {max($x, [lindex $spine_x $k]) + [etchphase::dbu 0.145]}]
            set sw [lindex $sws $k]
            odb::dbSBox_create $sw $m3 $sx0 [expr {$y - $hw}] $sx1 [expr {$y + $hw}] STRIPE
            if {$layer eq "Metal1"} { odb::dbSBox_create $sw $v1 $x $y STRIPE }
            odb::dbSBox_create $sw $v2 $x $y STRIPE
            odb::dbSBox_create $sw $v3 [lindex $spine_x $k] $y STRIPE
            lappend stubs [list $sx0 $y $sx1]
            $inst setPlacementStatus LOCKED
            incr nstub
        }
    }
    puts "ETCHPHASE phases: [llength $names] phase nets special, [llength $band_rows] band rows x 4 tracks, $ndrop PC Via2 drops, $nstub pins on phase nets by stub"
    etchphase::plant_pdn_via
}

# Where a stub meets a pin: {x y layer} or "". A Metal2 pin takes the Via2 (Metal2 0.2 x 0.29
# inside the pin); a Metal1 pin a Via1 (Metal1 0.29 x 0.2 inside the pin) under it, whose Metal2
# pad (0.2 x 0.72, M2 minimum area; Metal1 0.29 x 0.21: V1.c, V1.c1) keeps 0.21 um from the cell's other Metal2. The stub's y keeps
# 0.7 um from the instance's rails (PDN via stacks) and 0.42 um from other stubs it would overlap.
proc etchphase::stub_spot {inst pin stubs spine_x by0 by1} {
    set master [$inst getMaster]
    set others {}
    foreach mt [$master getMTerms] {
        if {[$mt getName] eq $pin} { continue }
        foreach mp [$mt getMPins] { foreach b [$mp getGeometry] { if {[[$b getTechLayer] getName] eq "Metal2"} { lappend others [etchphase::xform $inst $b] } } }
    }
    foreach b [$master getObstructions] {
        set l [$b getTechLayer]
        if {$l ne "NULL" && [$l getName] eq "Metal2"} { lappend others [etchphase::xform $inst $b] }
    }
    set ib [$inst getBBox]
    set step [etchphase::dbu 0.005]
    foreach layer {Metal2 Metal1} {
        if {$layer eq "Metal2"} { set hx [etchphase::dbu 0.1]; set hy [etchphase::dbu 0.145] } else { set hx [etchphase::dbu 0.145]; set hy [etchphase::dbu 0.105] }
        foreach b [etchphase::pin_boxes $inst $pin $layer] {
            lassign $b x0 y0 x1 y1
            for {set y [expr {$y0 + $hy}]} {$y <= $y1 - $hy} {incr y $step} {
                if {$y < [$ib yMin] + [etchphase::dbu 0.7] || $y > [$ib yMax] - [etchphase::dbu 0.7]} { continue }
                if {$y >= $by0 - [etchphase::dbu 0.7] && $y <= $by1 + [etchphase::dbu 0.7]} { continue }
                for {set x [expr {$x0 + $hx}]} {$x <= $x1 - $hx} {incr x $step} {
                    if {$layer eq "Metal1"} {
                        set ok 1
                        set px0 [expr {$x - [etchphase::dbu 0.1]}]; set px1 [expr {$x + [etchphase::dbu 0.1]}]
                        set py0 [expr {$y - [etchphase::dbu 0.36]}]; set py1 [expr {$y + [etchphase::dbu 0.36]}]
                        set sp [etchphase::dbu 0.21]
                        foreach o $others {
                            lassign $o ox0 oy0 ox1 oy1
                            if {$ox0 < $px1 + $sp && $ox1 > $px0 - $sp && $oy0 < $py1 + $sp && $oy1 > $py0 - $sp} { set ok 0; break }
                        }
                        if {!$ok} { continue }
                    }
                    set sx0 [expr {min($x, $spine_x) - [etchphase::dbu 0.145]}]
                    set sx1 [expr {max($x, $spine_x) + [etchphase::dbu 0.145]}]
                    set clash 0
                    foreach s $stubs {
                        lassign $s ox0 oy ox1
                        if {abs($oy - $y) < [etchphase::dbu 0.42] && $ox0 < $sx1 && $ox1 > $sx0} { set clash 1; break }
                    }
                    if {!$clash} { return [list $x $y $layer] }
                }
            }
        }
    }
    return ""
}

proc etchphase::row_of {inst rows} {
    set iy [[$inst getBBox] yMin]
    foreach r $rows {
        lassign [etchphase::row_rect $r] x0 y0 x1 y1
        if {$iy == $y0} { return $y0 }
    }
    etchphase::fail "[$inst getName] ([[$inst getMaster] getName]) not on a band row"
}

# Planted fault (tests only): a PDN via from the VDD rail onto the instance's Y pin (a Via1 where the
# Metal2 pin crosses the middle rail), as pdngen's via stack would put it.
proc etchphase::plant_pdn_via {} {
    set n [etchphase::plant pdn_via_on_pin]
    if {$n eq ""} { return }
    set block [ord::get_db_block]
    set users [etchphase::pc_users]
    if {![string is integer -strict $n] || $n < 0 || $n >= [llength $users]} { etchphase::fail "planted fault: no adiabatic instance number $n" }
    set inst [lindex $users $n 0]
    set name [$inst getName]
    set vdd [$block findNet VDD]
    set v1 [etchphase::get_via ETCHPHASE_V1_PLANT Via1 [list Metal1 [etchphase::dbu 0.145] [etchphase::dbu 0.105]] [list Metal2 [etchphase::dbu 0.1] [etchphase::dbu 0.145]]]
    set ymid [expr {([[$inst getBBox] yMin] + [[$inst getBBox] yMax]) / 2}]
    foreach b [etchphase::pin_boxes $inst Y Metal2] {
        lassign $b x0 y0 x1 y1
        if {$y0 < $ymid - [etchphase::dbu 0.145] && $y1 > $ymid + [etchphase::dbu 0.145] && $x1 - $x0 >= [etchphase::dbu 0.2]} {
            set sw [lindex [$vdd getSWires] 0]
            odb::dbSBox_create $sw $v1 [expr {($x0 + $x1) / 2}] $ymid STRIPE
            puts "ETCHPHASE planted: VDD via on $name Y at ([expr {($x0 + $x1) / 2}], $ymid)"
            return
        }
    }
    etchphase::fail "planted fault: $name has no Y pin across its middle rail"
}
