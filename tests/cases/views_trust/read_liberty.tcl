read_liberty {@lib@}
puts "CELLS [llength [get_lib_cells */*]]"
