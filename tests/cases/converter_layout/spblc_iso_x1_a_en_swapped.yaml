what: spblc_iso_x1 with the A and EN pin names swapped in the layout (their texts on the pin-text layers)
cell: spblc_iso_x1
change: swap_pin_labels
layers: [Metal1.text, Metal2.text]   # the only texts the kit's LVS reads as pins
names: [A, EN]
