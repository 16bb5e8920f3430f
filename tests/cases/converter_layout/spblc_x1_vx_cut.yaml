what: spblc_x1 with the diffusion (and its contacts) under the VX label cut over the full cell height, VX split in two
cell: spblc_x1
change: cut_under_label
label: VX
label_layer: Metal1
layers: [Activ, Cont]
half_width_nm: 120
y_span_nm: [0, 11340]
