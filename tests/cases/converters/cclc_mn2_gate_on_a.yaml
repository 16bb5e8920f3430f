what: cclc_x1's netlist with MN2's gate on A instead of AN (both latch pull-downs switch together)
edits:
  - {replace: "MN2 C AN VSS", with: "MN2 C A VSS"}
