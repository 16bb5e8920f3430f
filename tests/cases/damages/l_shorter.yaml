# L of one device one grid step past the netlist on the other side: the poly edge of inv_lv_x1's NMOS gate moved
# in by 0.005 um over the diffusion (extracted L 0.130 -> 0.125 um), the netlist unchanged.
cell: inv_lv_x1
layout:
  - {edit: gate_l_edge, polarity: n, index: 0, by: -0.005}
expect: {lvs: mismatch}
