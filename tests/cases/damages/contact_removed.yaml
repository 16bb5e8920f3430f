# The only contact of a node removed: the gate contact between inv_lv_x1's input A (Metal1) and its gate poly.
# A no longer reaches the gates.
cell: inv_lv_x1
layout:
  - {edit: remove_only_contact, net: A, below: GatPoly}
expect: {lvs: mismatch}
