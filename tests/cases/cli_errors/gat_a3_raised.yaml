what: the committed rule table with Gat.a3 (hv NMOS gate length) raised from 0.45 to 0.5 um
base: rules/sg13g2.yaml
edits:
  - {rule: Gat.a3, value: 0.5, was: 0.45}
