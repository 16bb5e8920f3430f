what: a cell's CDL beside its GDS that defines another cell (inv_lv_x1 renamed other_x1 throughout)
edits:
  - {replace: inv_lv_x1, with: other_x1, count: all}
