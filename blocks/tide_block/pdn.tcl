# PDN_TCL of tide_block: VDDL (1.2 V, also the kit cells' VDD), VDDH (3.3 V), VSS; pins on TopMetal1.
#  - kit rows: Metal1 followpins (VDDL/VSS), as the platform's pdn.tcl;
#  - our rows (not rows yet at this point, see floorplan.tcl): one Metal1 stripe over each of our rails
#    (-offset of a one-strap Metal1 stripe is its centre line, from the core's bottom edge),
#    exactly on the cells' own rail: VDDH (0.44, shared edge), VSS (0.44, mid-row) and, for VDDL, the
#    0.28 Metal1 strap under the Metal2 track; the via stacks of add_pdn_connect Metal1-TopMetal1 land
#    on them inside the fill columns that floorplan.tcl keeps under the straps, and the stack's Metal2
#    landing on VDDL lies on the cells' VDDL Metal2 track (so VDDL reaches its Metal2 track in every row);
#  - TopMetal1 straps in groups VDDL VSS VDDH over the whole core.
source $::env(BLOCK_DIR)params.tcl
source $::env(BLOCK_DIR)global_connect.tcl
set_voltage_domain -name {CORE} -power {VDDL} -ground {VSS} -secondary_power {VDDH}
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {TopMetal1}
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -followpins
set ts_big 1000.0
for {set r 0} {$r < $ts(nrows)} {incr r} {
  foreach {net w} [list VDDH $ts(VDDH_w) VSS $ts(VSS_w) VDDL $ts(VDDL_m1_w)] {
    if {$net eq "VDDH" && $r % 2 == 0 && $r + 1 < $ts(nrows)} continue   ;# shared edge: drawn once, by the R0 row
    # VDDL straps of two rows that share their top edge are 0.60 apart: two via stacks would collide
    # (pdngen then drops one stripe). Only the lower row's strap gets a stack; post_pdn.tcl bridges the
    # two VDDL Metal2 tracks with Metal2 in the fill columns under the VDDL straps.
    if {$net eq "VDDL" && $r % 2 == 0 && $r > 0} continue
    set yr [expr {$r % 2 == 0 ? $ts(h) - $ts(${net}_y) : $ts(${net}_y)}]
    set y [expr {$r * $ts(h) + $yr}]
    add_pdn_stripe -grid {grid} -layer {Metal1} -width $w -offset $y \
      -pitch $ts_big -number_of_straps 1 -nets $net
  }
}
add_pdn_stripe -grid {grid} -layer {TopMetal1} -width $ts(tm1_w) -spacing $ts(tm1_sp) \
  -pitch $ts(tm1_pitch) -offset $ts(tm1_off) -nets $ts(tm1_nets)
add_pdn_connect -grid {grid} -layers {Metal1 TopMetal1}
