# clock 10 ns, 2 ns input/output delays (as the block), 50 fF on q
create_clock -name clk -period 10 [get_ports clk]
set_input_delay 2 -clock clk [get_ports d]
set_output_delay 2 -clock clk [get_ports q]
set_load 0.05 [get_ports q]
