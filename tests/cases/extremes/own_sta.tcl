read_liberty @kit_lib@
read_liberty @lib@
read_verilog @results@/6_final.v
link_design tide_block
read_sdc @results@/6_final.sdc
read_spef @results@/6_final.spef
puts "SETUP_PATHS"
report_checks -path_delay max -group_path_count 10 -endpoint_path_count 10 -digits 4
puts "HOLD_PATHS"
report_checks -path_delay min -group_path_count 10 -endpoint_path_count 10 -digits 4
