# Circuit measures of the converters taken out of the committed schematic (the device's card deleted): each
# brings back the half-powered fault it is there for. `corner`: where that fault is largest; `supply_off`: the
# supply that goes off.
keepers:
  - {cell: cclc_x1, remove: MKB, corner: typ, supply_off: VDDL}     # latch node B drifts up, opens the output NMOS
  - {cell: cclc_iso_x1, remove: MKB, corner: typ, supply_off: VDDL}
  - {cell: dnlc_x1, remove: MNK, corner: typ, supply_off: VDDH}     # node B floats with its input domain off
power_up:
  - {cell: cclc_iso_x1, remove: MPD, corner: typ, supply_off: VDDL} # gate cap C -> VDDH: Y comes up clamped
