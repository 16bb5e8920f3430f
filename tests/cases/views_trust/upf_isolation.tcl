read_verilog d.v
link_design -hier top
read_upf -file d.upf
initialize_floorplan -die_area {0 0 60 60} -core_area {5 5 55 55} -site CoreSite
foreach i [[ord::get_db_block] getInsts] {
  set conn {}
  foreach it [$i getITerms] { if {[$it getNet] != "NULL"} { lappend conn "[[$it getMTerm] getName]=[[$it getNet] getName]" } }
  puts "INST [$i getName] [[$i getMaster] getName] $conn"
}
