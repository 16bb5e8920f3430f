# The sg13g2_LevelUp entry of a layout-quality record: its extracted delays at the default load and at the
# loads of the X2 and X4 cells (keys: the drive); the values are markers, not measurements.
extracted: {tplh: 1.0, tphl: 2.0}
extracted_at_load:
  "2": {tplh: 3.0, tphl: 4.0}
  "4": {tplh: 5.0, tphl: 6.0}
