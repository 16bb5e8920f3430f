# 3.3 V outputs leave at the bottom (next to our rows); 1.2 V inputs at the top, next to the kit rows
set_io_pin_constraint -pin_names [get_ports q_hv*] -region bottom:*
set_io_pin_constraint -pin_names {clk rst_n en iso_en} -region top:*
