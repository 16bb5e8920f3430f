what: the kit's sg13g2_LevelUp without its substrate tap card XR0 (ptap1 is no subckt of the file)
base: tests/fixtures/kit/sg13g2_LevelUp.cdl
edits:
  - {drop_lines: "^XR0 ", count: 1}
