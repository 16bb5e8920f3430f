"""Planted: a three-line Verilog netlist."""

V = """module top (input a, output y);
  sg13g2_inv_1 u0 (.A(a), .Y(y));
endmodule
"""
