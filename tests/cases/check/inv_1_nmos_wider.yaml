what: the kit's sg13g2_inv_1 netlist with one device's W changed (MN0 0.74 -> 1.00 um)
edits:
  - {replace: "w=740.00n", with: "w=1.00u"}
