"""Planted: a three-line OpenROAD script inline."""

TCL = "read_lef tech.lef\nread_verilog d.v\nlink_design top\n"
