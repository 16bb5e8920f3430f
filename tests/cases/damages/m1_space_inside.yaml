# Just inside: the same growth as m1_space_past, stopped at a space of exactly M1.b: the kit's DRC is clean.
cell: inv_lv_x1
layout:
  - {edit: metal1_space, net: A, side: bottom, rule: M1.b, offset: 0.0}
expect: {drc: clean}
