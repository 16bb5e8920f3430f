# A spacing cut one grid step below the rule: inv_lv_x1's input pad (Metal1 of A) grown downwards until its space
# to the nearest other Metal1 is M1.b - 0.005 um (M1.b read from the rule table).
cell: inv_lv_x1
layout:
  - {edit: metal1_space, net: A, side: bottom, rule: M1.b, offset: -0.005}
expect: {drc: [M1.b]}
