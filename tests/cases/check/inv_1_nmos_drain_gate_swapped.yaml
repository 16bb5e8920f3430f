what: the kit's sg13g2_inv_1 netlist with the NMOS drain and gate nets swapped
edits:
  - {replace: "MN0 Y A VSS", with: "MN0 A Y VSS"}
