# Just inside: the same layout edit as w_wider, and the netlist's W of that device (MN0) changed to match
# (0.745 um): the copy must match, so the mismatch of w_wider is the 0.005 um and nothing else.
cell: inv_lv_x1
layout:
  - {edit: gate_w_edge, polarity: n, index: 0, side: top, by: 0.005}
netlist:
  - {device: MN0, dw: 0.005}
expect: {lvs: match}
