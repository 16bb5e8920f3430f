# supplies of tide_block: VDDL (1.2 V, also the kit cells' VDD), VDDH (3.3 V), VSS.
# Sourced by floorplan.tcl (before our cells become dont_touch, which global_connect then skips) and pdn.tcl.
add_global_connection -net {VDDL} -pin_pattern {^VDD$} -power
add_global_connection -net {VDDL} -pin_pattern {^VDDL$} -power
add_global_connection -net {VDDH} -pin_pattern {^VDDH$} -power
add_global_connection -net {VSS}  -pin_pattern {^VSS$} -ground
global_connect
