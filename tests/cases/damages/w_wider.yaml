# W of one device one grid step past the netlist: the diffusion edge at the top of inv_lv_x1's NMOS gate moved
# out by 0.005 um (extracted W 0.740 -> 0.745 um), the netlist unchanged. The kit's LVS compares W exactly.
cell: inv_lv_x1
layout:
  - {edit: gate_w_edge, polarity: n, index: 0, side: top, by: 0.005}
expect: {lvs: mismatch}
