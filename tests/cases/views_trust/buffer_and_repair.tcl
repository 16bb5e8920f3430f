read_verilog d.v
link_design top
initialize_floorplan -die_area {0 0 400 400} -core_area {10 10 390 390} -site CoreSite
source {@platform@/setRC.tcl}
place_pins -hor_layers Metal3 -ver_layers Metal2 -random
global_placement -skip_io -density 0.05
set_max_transition 0.05 [current_design]
set_max_capacitance 0.005 [current_design]
buffer_ports
repair_design
foreach i [[ord::get_db_block] getInsts] { puts "INST [$i getName] [[$i getMaster] getName]" }
