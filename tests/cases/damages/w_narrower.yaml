# W of one device one grid step past the netlist on the other side: the diffusion edge at the top of inv_lv_x1's
# NMOS gate moved in by 0.005 um (extracted W 0.740 -> 0.735 um), the netlist unchanged.
cell: inv_lv_x1
layout:
  - {edit: gate_w_edge, polarity: n, index: 0, side: top, by: -0.005}
expect: {lvs: mismatch}
