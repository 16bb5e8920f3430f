what: "inv_lv_x1's netlist with a wrong claim, function Y=A (a buffer): its extracted layout fails every step"
base: cells/inv_lv_x1.cir
edits:
  - {replace: "function=Y=!A", with: "function=Y=A"}
