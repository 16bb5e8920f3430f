what: the row template 11.76 um high (28 tracks, every rule met), taller than the cells were drawn
base: tmpl/two_rail.yaml
edits:
  - {replace: "height: 11.34 ", with: "height: 11.76 "}
