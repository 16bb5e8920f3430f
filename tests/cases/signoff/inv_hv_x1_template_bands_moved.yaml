what: inv_hv_x1 with one template feature at a time moved up by one grid step; the template check must name each
cell: inv_hv_x1
layout:                 # the test adds one variant's layer, band and grid_steps, and the template
  - {edit: move_band}
variants:            # layer, the template band whose shapes move, what the message names
  - {layer: Metal1, band: {rail: VSS}, grid_steps: 1, expect: VSS rail}
  - {layer: Activ, band: {tap: VDDH}, grid_steps: 1, expect: VDDH ntap strip}
  - {layer: NWell, band: {domain: lv, field: nwell}, grid_steps: 1, expect: lv nwell}
  - {layer: ThickGateOx, band: {domain: hv, field: thickgateox}, grid_steps: 1, expect: hv thickgateox}
