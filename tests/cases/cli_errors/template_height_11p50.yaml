what: the row template 11.50 um high, not a whole number of 0.42 um Metal1 tracks
base: tmpl/two_rail.yaml
edits:
  - {replace: "height: 11.34 ", with: "height: 11.50 "}
