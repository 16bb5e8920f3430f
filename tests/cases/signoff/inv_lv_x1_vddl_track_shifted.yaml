what: >-
  inv_lv_x1's VDDL Metal2 track moved with its Via1s, pin shape and text and Metal1 patches under the moved vias
  (the VDDL Metal1 strap stays): one grid step down, 0.1 um down, 0.1 um up
cell: inv_lv_x1
layout:                 # the test adds one variant's dy and the template's track_y and track_w
  - {edit: shift_vddl_track}
variants:            # dy in nm; 5 nm is one grid step of the template
  - {dy: -5}
  - {dy: -100}
  - {dy: 100}
