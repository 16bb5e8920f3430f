what: flow/orfs/site.tcl with the VDDL strap and track moved from y 11.04 to 11.00 (stale against the template)
base: flow/orfs/site.tcl
edits:
  - {replace: "y 11.04 ", with: "y 11.00 ", count: 2}
