# Shared numbers of the tide_block floorplan and power grid (um). Sourced by floorplan.tcl, pdn.tcl, post_pdn.tcl.
set ts(site)      tide_step_2r
set ts(h)         11.34        ;# our row height (template site.height)
set ts(w)         0.48         ;# our site width
set ts(nrows)     6            ;# two-rail rows from the bottom: MX (VDDL edge down), R0, MX, ...; neighbours share an edge
set ts(xmargin)   2.88         ;# from the core's left/right edge to our rows (> x_overhang 0.62)
set ts(gap)       3.78         ;# one kit row left empty between our rows and the kit rows
# rails of a R0 row, y from the row's bottom edge (tmpl/two_rail.yaml)
set ts(VDDH_y) 0.0   ; set ts(VDDH_w) 0.44
set ts(VSS_y)  6.62  ; set ts(VSS_w)  0.44
set ts(VDDL_y) 11.04 ; set ts(VDDL_w) 0.30 ; set ts(VDDL_m1_w) 0.28  ;# Metal2 track, Metal1 strap
# TopMetal1 straps: groups of VDDL VSS VDDH, width/spacing/pitch/offset (pdngen: offset = centre line of the
# first strap, from the core's left edge)
set ts(tm1_w) 1.80 ; set ts(tm1_sp) 2.20 ; set ts(tm1_pitch) 36.0 ; set ts(tm1_off) 6.0
set ts(tm1_nets) {VDDL VSS VDDH}
