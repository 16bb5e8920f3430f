@read_liberty@
read_verilog {@netlist@}
link_design top
create_clock -name clk -period 5
set_input_delay 0.2 -clock clk [get_ports {in en}]
set_output_delay 0.2 -clock clk [get_ports out]
set_input_transition 0.05 [get_ports {in en}]
set_load 0.005 [get_ports out]
report_checks -path_delay max -fields {slew cap} -digits 4
report_power
