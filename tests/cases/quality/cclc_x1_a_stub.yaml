what: cclc_x1 with a 3 um Metal2 stub attached to net A, clear of every other Metal2 (a longer wire on A)
cell: cclc_x1
layout:                 # the test adds l2n_db and db_gds: the kit LVS database of the cell and its GDS
  - edit: metal2_stub
    net: A
    length_um: 3.0
    width_nm: 200
    clearance_nm: 250   # from every other Metal2 shape: well clear of the Metal2 space rules
