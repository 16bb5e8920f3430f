what: lsupiso_x1 declaring clamp=1, which its circuit (Y = A & !EN) does not do with EN = 1
base: tests/cases/views/level_shifters.cir
edits:
  - {replace: "clamp=0", with: "clamp=1"}
