what: the extracted sg13g2_LevelUp with the kit's schematic default pre_layout=1 on its 8 MOS cards (overlaps twice)
edits:
  - {replace: "pre_layout=0", with: "pre_layout=1", count: 8}
