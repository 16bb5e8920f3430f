what: the committed rule table with M1.b (Metal1 space) halved; a cell synthesised with it must fail the kit's DRC
base: rules/sg13g2.yaml
edits:
  - {rule: M1.b, times: 0.5, round: 3}
