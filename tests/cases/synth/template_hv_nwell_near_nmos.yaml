what: the row template with the hv NWell's upper edge moved from 3.30 to 4.1 um, within NW.d1 of the hv NMOS band
base: tmpl/two_rail.yaml
edits:
  - {set: [domains, hv, nwell, 1], value: 4.1}
