# POST_FLOORPLAN_TCL of tide_block: our own region of two-rail rows at the bottom of the core.
#  - the kit rows (CoreSite) that cover our region and a one-row gap above it are removed;
#  - our cells (every instance whose master sits on SITE tide_step_2r) are placed here, FIXED, in
#    rows of our own SITE: first row flipped (MX: its VDDL edge at the core's bottom), second R0, so that
#    the two rows share their VDDH edge; every free site of our rows gets one of our fill cells;
#  - columns under the TopMetal1 power straps are kept for fill cells only (the strap via stacks land on
#    our rails there, away from the cells' own Metal2).
# The rows of our SITE are created in post_pdn.tcl, after pdngen (which would otherwise draw kit
# followpins on them); until then our cells sit FIXED in the emptied region.
# the flow sources hooks inside a proc: run this file at global level so its procs see its variables
if {[info level] > 0} { uplevel #0 [list source [info script]] ; return }
source $::env(BLOCK_DIR)params.tcl

set block [ord::get_db_block]
set dbu   [$block getDbUnitsPerMicron]
proc um2dbu {v} { global dbu; return [expr {round($v * $dbu)}] }
set core  [$block getCoreArea]
set cx0 [$core xMin] ; set cy0 [$core yMin] ; set cx1 [$core xMax]
set H  [um2dbu $ts(h)] ; set SW [um2dbu $ts(w)]
set ytop [expr {$cy0 + $ts(nrows) * $H}]
set ykeep [expr {$ytop + [um2dbu $ts(gap)]}]

# 1. kit rows out of our region and the gap; and every row of our SITE that initialize_floorplan made
#    on its own over the whole core (it adds rows for each site its masters use: they would overlap the
#    kit rows, the cause of the DPL-0008/0004 reports seen before)
set gone {}
set nours 0
foreach row [$block getRows] {
  if {[[$row getSite] getName] eq $ts(site)} { lappend gone $row ; incr nours ; continue }
  if {[[$row getBBox] yMin] < $ykeep} { lappend gone $row }
}
foreach row $gone { odb::dbRow_destroy $row }
set n [llength $gone]
puts "tide_block: removed $nours rows of $ts(site) made by initialize_floorplan"
set n [expr {$n - $nours}]
puts "tide_block: removed $n kit rows below y=[expr {double($ykeep)/$dbu}]"

# 2. our region's x extent, on the kit's site grid
set kitsite [[lindex [$block getRows] 0] getSite]   ;# only kit rows are left
set ksw [$kitsite getWidth]
set rx0 [expr {$cx0 + int(ceil([um2dbu $ts(xmargin)] / double($ksw))) * $ksw}]
set nsites [expr {($cx1 - [um2dbu $ts(xmargin)] - $rx0) / $SW}]
set rx1 [expr {$rx0 + $nsites * $SW}]

# TopMetal1 strap groups (same numbers as pdn.tcl): reserved x intervals [a b) in dbu
proc ts_strap_groups {} {
  global ts cx0 cx1 dbu
  set out {}
  set gw [expr {[llength $ts(tm1_nets)] * $ts(tm1_w) + ([llength $ts(tm1_nets)] - 1) * $ts(tm1_sp)}]
  # pdngen's -offset is the first strap's centre line
  # every group that starts inside the core (pdngen draws the straps of a group cut by the core edge too)
  for {set x [expr {$cx0 / double($dbu) + $ts(tm1_off) - $ts(tm1_w) / 2.0}]} {$x < $cx1 / double($dbu)} {set x [expr {$x + $ts(tm1_pitch)}]} {
    lappend out [list $x [expr {min($x + $gw, $cx1 / double($dbu))}]]
  }
  return $out
}
set keepouts {}
foreach g [ts_strap_groups] {
  # whole sites covering the group plus 0.96 um each side
  set a [expr {$rx0 + int(floor(([um2dbu [lindex $g 0]] - [um2dbu 0.96] - $rx0) / double($SW))) * $SW}]
  set b [expr {$rx0 + int(ceil(([um2dbu [lindex $g 1]] + [um2dbu 0.96] - $rx0) / double($SW))) * $SW}]
  lappend keepouts [list $a $b]
}
# a strap group across an end of our rows would put its via stacks' Metal2 a notch away from the last
# cell's VDDL track (M2.b): rows end before such a group (or start after it)
foreach k $keepouts {
  lassign $k a b
  if {$a < $rx1 && $b > $rx1} { set rx1 $a }
  if {$a < $rx0 && $b > $rx0} { set rx0 $b }
}
set nsites [expr {($rx1 - $rx0) / $SW}]

# 3. our instances, grouped by hierarchy (one crossing per group), drivers before loads
set ours {}
foreach inst [$block getInsts] {
  set s [[$inst getMaster] getSite]
  if {$s ne "NULL" && [$s getName] eq $ts(site)} { lappend ours $inst }
}
proc ts_ours {inst} {
  global ts
  set s [[$inst getMaster] getSite]
  return [expr {$s ne "NULL" && [$s getName] eq $ts(site)}]
}
proc ts_rank {inst} {
  # 0 for a cell fed from outside our cells, 1 for one fed by another of ours
  foreach it [$inst getITerms] {
    if {![$it isInputSignal]} continue
    set net [$it getNet]
    if {$net eq "NULL"} continue
    foreach d [$net getITerms] {
      if {[$d isOutputSignal] && [ts_ours [$d getInst]]} { return 1 }
    }
  }
  return 0
}
# groups: our cells joined by signal nets among themselves (a converter and the driver it feeds)
set parent [dict create]
foreach inst $ours { dict set parent [$inst getName] [$inst getName] }
proc ts_find {n} {
  global parent
  while {[dict get $parent $n] ne $n} { set n [dict get $parent $n] }
  return $n
}
foreach inst $ours {
  foreach it [$inst getITerms] {
    set net [$it getNet]
    if {$net eq "NULL" || [$net getSigType] ne "SIGNAL"} continue
    # only nets driven by one of ours (not e.g. the EN net that the core fans out to several of ours)
    set ourdrv 0
    foreach o [$net getITerms] { if {[$o isOutputSignal] && [ts_ours [$o getInst]]} { set ourdrv 1 } }
    if {!$ourdrv} continue
    foreach o [$net getITerms] {
      if {[ts_ours [$o getInst]]} {
        dict set parent [ts_find [[$o getInst] getName]] [ts_find [$inst getName]]
      }
    }
  }
}
set groups [dict create]
foreach inst $ours { dict lappend groups [ts_find [$inst getName]] $inst }
# group key: the name of its first cell (fed from outside), for a stable, readable order
set keyed [dict create]
foreach g [dict keys $groups] {
  set l [lsort -command {apply {{a b} {
    set d [expr {[ts_rank $a] - [ts_rank $b]}]
    if {$d != 0} { return $d }
    return [string compare [$a getName] [$b getName]]
  }}} [dict get $groups $g]]
  dict set keyed [[lindex $l 0] getName] $l
}
set groups $keyed
set seq {}
foreach g [lsort -dictionary [dict keys $groups]] { lappend seq {*}[dict get $groups $g] }

# 3.3 V nets (driven by our cells: converter outputs, the 3.3 V drivers' outputs to the pins) must never
# get a kit (1.2 V) buffer from buffer_ports or the resizer: dont_touch, and our cells too
source $::env(BLOCK_DIR)global_connect.tcl
set ndt 0
foreach inst $ours {
  $inst setDoNotTouch 1
  foreach it [$inst getITerms] {
    if {[$it isOutputSignal] && [$it getNet] ne "NULL"} { [$it getNet] setDoNotTouch 1 ; incr ndt }
  }
}
puts "tide_block: dont_touch on [llength $ours] of our cells and the $ndt nets they drive"

# rows: index 0 bottom (MX), 1 top (R0); cursor per row; groups fill the top row first (nearer the core)
proc row_y {r} { global cy0 H ; return [expr {$cy0 + $r * $H}] }
proc row_orient {r} { return [expr {$r % 2 == 0 ? "MX" : "R0"}] }
proc next_free {x w} {
  # first x >= x where [x, x+w) avoids every keepout
  global keepouts
  set moved 1
  while {$moved} {
    set moved 0
    foreach k $keepouts {
      if {$x < [lindex $k 1] && $x + $w > [lindex $k 0]} { set x [lindex $k 1] ; set moved 1 }
    }
  }
  return $x
}
set order {}
for {set r [expr {$ts(nrows) - 1}]} {$r >= 0} {incr r -1} { lappend order $r }
set cur [dict create]
foreach r $order { dict set cur $r $rx0 }
set placed {}
foreach g [lsort -dictionary [dict keys $groups]] {
  set l [dict get $groups $g]
  set gw 0
  foreach inst $l { incr gw [[$inst getMaster] getWidth] }
  # first fit, top row first (nearest the kit rows that feed it)
  set r -1
  foreach rr $order {
    set x [next_free [dict get $cur $rr] $gw]
    if {$x + $gw <= $rx1} { set r $rr ; break }
  }
  if {$r < 0} { error "tide_block: our cells do not fit in $ts(nrows) rows (group $g, [expr {$gw / double($dbu)}] um)" }
  foreach inst $l {
    set w [[$inst getMaster] getWidth]
    set x [next_free $x $w]
    $inst setOrient [row_orient $r]
    $inst setLocation $x [row_y $r]
    $inst setPlacementStatus FIRM
    lappend placed [list $r $x [expr {$x + $w}]]
    set x [expr {$x + $w}]
  }
  dict set cur $r $x
}
puts "tide_block: placed [llength $seq] of our cells in $ts(nrows) rows x=[expr {double($rx0)/$dbu}]..[expr {double($rx1)/$dbu}]"

# 4. fill every free site of our rows with our fill cells (widest first)
set fills {}
foreach f {fill_8 fill_4 fill_2 fill_1} { lappend fills [[ord::get_db] findMaster $f] }
set nf 0
for {set r 0} {$r < $ts(nrows)} {incr r} {
  set occ {}
  foreach p $placed { if {[lindex $p 0] == $r} { lappend occ [lrange $p 1 2] } }
  set occ [lsort -integer -index 0 $occ]
  lappend occ [list $rx1 $rx1]
  set x $rx0
  foreach o $occ {
    while {$x < [lindex $o 0]} {
      foreach m $fills {
        if {$x + [$m getWidth] <= [lindex $o 0]} {
          set i [odb::dbInst_create $block $m "ts_fill_${r}_[incr nf]"]
          $i setOrient [row_orient $r]
          $i setLocation $x [row_y $r]
          $i setPlacementStatus FIRM
          set x [expr {$x + [$m getWidth]}]
          break
        }
      }
    }
    set x [lindex $o 1]
  }
}
puts "tide_block: $nf fill cells in our rows"
global_connect
# remembered for post_pdn.tcl
set f [open $::env(RESULTS_DIR)/ts_region.tcl w]
puts $f "set ts(rx0) $rx0 ; set ts(rx1) $rx1 ; set ts(ry0) $cy0 ; set ts(nsites) $nsites"
close $f
