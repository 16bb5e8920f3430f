# An inner node cut: the diffusion (and its contacts) under spblc_x1's VX label cut across the row, 0.24 um wide,
# so VX splits in two.
cell: spblc_x1
layout:
  - {edit: cut_diffusion, net: VX, half_width: 0.12}
expect: {lvs: mismatch}
