what: an isolation cell's layout with the A and EN pin names swapped (their texts on the pin-text layers)
cells: [cclc_iso_x1, tgblc_iso_x1]
change: swap_pin_labels
layers: [Metal1.text, Metal2.text]
names: [A, EN]
