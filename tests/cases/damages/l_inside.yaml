# Just inside: the same layout edit as l_longer, and the netlist's L of that device (MN0) changed to match
# (0.135 um): the copy must match.
cell: inv_lv_x1
layout:
  - {edit: gate_l_edge, polarity: n, index: 0, by: 0.005}
netlist:
  - {device: MN0, dl: 0.005}
expect: {lvs: match}
