# POST_PDN_TCL of tide_block: the rows of our SITE under our cells (see floorplan.tcl for why only now).
# the flow sources hooks inside a proc: run this file at global level so its procs see its variables
if {[info level] > 0} { uplevel #0 [list source [info script]] ; return }
source $::env(BLOCK_DIR)params.tcl
source $::env(RESULTS_DIR)/ts_region.tcl
set block [ord::get_db_block]
set site NULL
foreach lib [[ord::get_db] getLibs] {
  set s [$lib findSite $ts(site)]
  if {$s ne "NULL"} { set site $s }
}
if {$site eq "NULL"} { error "tide_block: SITE $ts(site) not found in the loaded LEFs" }
set H [expr {round($ts(h) * [$block getDbUnitsPerMicron])}]
for {set r 0} {$r < $ts(nrows)} {incr r} {
  odb::dbRow_create $block "TS_ROW_$r" $site $ts(rx0) [expr {$ts(ry0) + $r * $H}] \
    [expr {$r % 2 == 0 ? "MX" : "R0"}] HORIZONTAL $ts(nsites) [$site getWidth]
}
puts "tide_block: $ts(nrows) rows of $ts(site) ($ts(nsites) sites each)"

# pdngen's Via1 on our VDDL Metal1 strap falls on the cells' own Via1 array between that strap and the
# VDDL Metal2 track (overlapping cuts: V1.a/V1.b/M2.c1 in run_drc.py). The cells already join strap and
# track, so the stack starts at Via2 on the Metal2 track: remove those Via1s inside our region.
set ytop [expr {$ts(ry0) + $ts(nrows) * $H}]
set nv 0
foreach sw [[$block findNet VDDL] getSWires] {
  set gone {}
  foreach b [$sw getWires] {
    if {![$b isVia]} continue
    set bv [$b getBlockVia]
    set tv [$b getTechVia]
    set bot [expr {$bv ne "NULL" ? [[$bv getBottomLayer] getName] : [[$tv getBottomLayer] getName]}]
    if {$bot eq "Metal1" && [$b yMin] >= $ts(ry0) && [$b yMax] <= $ytop} { lappend gone $b }
  }
  foreach b $gone { odb::dbSBox_destroy $b ; incr nv }
}
puts "tide_block: removed $nv pdngen Via1 on VDDL in our rows (the cells' own Via1s join strap and track)"

# VDDL Metal2 tracks of rows that share their VDDL edge: one Metal2 bridge across both tracks (and the
# 0.30 gap between them) under each VDDL TopMetal1 strap, inside the fill columns kept there.
set dbu [$block getDbUnitsPerMicron]
set m2 [[ord::get_db_tech] findLayer Metal2]
set vddl [$block findNet VDDL]
set sw [odb::dbSWire_create $vddl ROUTED]
set nb 0
set cx0 [[$block getCoreArea] xMin]
set cx1 [[$block getCoreArea] xMax]
set k [lsearch $ts(tm1_nets) VDDL]
set half [expr {round((($ts(h) - $ts(VDDL_y)) + $ts(VDDL_w) / 2.0) * $dbu)}]
for {set r 1} {$r + 1 < $ts(nrows)} {incr r 2} {
  set ye [expr {$ts(ry0) + ($r + 1) * $H}]
  for {set x [expr {$cx0 + round(($ts(tm1_off) - $ts(tm1_w) / 2.0 + $k * ($ts(tm1_w) + $ts(tm1_sp))) * $dbu)}]} \
      {$x + round($ts(tm1_w) * $dbu) <= $cx1} {incr x [expr {round($ts(tm1_pitch) * $dbu)}]} {
    if {$x < $ts(rx0) || $x + round($ts(tm1_w) * $dbu) > $ts(rx1)} continue
    odb::dbSBox_create $sw $m2 $x [expr {$ye - $half}] [expr {$x + round($ts(tm1_w) * $dbu)}] [expr {$ye + $half}] STRIPE
    incr nb
  }
}
# the VDDL Metal2 track of every row as a special wire of VDDL over the whole row: the same shape the
# abutting cells draw (every site of our rows holds a cell), so the power grid itself reaches the
# Metal2 track in every row and the grid checks (PSM) see one piece per row
set hw [expr {round($ts(VDDL_w) * $dbu / 2.0)}]
for {set r 0} {$r < $ts(nrows)} {incr r} {
  set yr [expr {$r % 2 == 0 ? $ts(h) - $ts(VDDL_y) : $ts(VDDL_y)}]
  set yc [expr {$ts(ry0) + $r * $H + round($yr * $dbu)}]
  odb::dbSBox_create $sw $m2 $ts(rx0) [expr {$yc - $hw}] $ts(rx1) [expr {$yc + $hw}] FOLLOWPIN
}
# likewise the VDDH and VSS Metal1 rails of every row (pdngen's one-strap stripes end at the last strap)
set m1 [[ord::get_db_tech] findLayer Metal1]
foreach net {VDDH VSS} {
  set nsw [odb::dbSWire_create [$block findNet $net] ROUTED]
  set hw [expr {round($ts(${net}_w) * $dbu / 2.0)}]
  for {set r 0} {$r < $ts(nrows)} {incr r} {
    set yr [expr {$r % 2 == 0 ? $ts(h) - $ts(${net}_y) : $ts(${net}_y)}]
    set yc [expr {$ts(ry0) + $r * $H + round($yr * $dbu)}]
    odb::dbSBox_create $nsw $m1 $ts(rx0) [expr {$yc - $hw}] $ts(rx1) [expr {$yc + $hw}] FOLLOWPIN
  }
}
puts "tide_block: $nb Metal2 bridges between the VDDL tracks of rows sharing their VDDL edge"
