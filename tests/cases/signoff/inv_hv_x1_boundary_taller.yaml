what: inv_hv_x1 with a prBoundary 0.16 um taller than the template's row height
cell: inv_hv_x1
layout:                 # the test adds the template
  - {edit: boundary_height, extra_nm: 160}
