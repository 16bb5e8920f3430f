# Test cases: inputs the tests write themselves

One folder per test module (tests/test_<folder>.py reads tests/cases/<folder>/). The tests read these files
through tests/conftest.py (`case`, `case_text`, `case_yaml`, `edited`) and tests/faults.py (`plant`, `edit`,
`draw`); files taken from elsewhere are in tests/fixtures/.

- Netlists, decks, Verilog, Tcl, UPF, LEF and reports are the files as the test writes them; `@name@` marks a value
  the test fills in (a path or a number of the run).
- An edit recipe (`what`, optional `base`, `edits`) changes a committed file, a kit excerpt or a generated text:
  text replacements, dropped lines, one rule of a rule table, one item of a YAML document (tests/conftest.py).
- A layout recipe (`cell`, `layout`: a list of edits with their arguments, optional `netlist` edits, `expect`,
  `what`, `variants`) is a planted fault of a synthesised GDS: which cell, which layer or shape, what change (the
  edits are tests/faults.py's). damages/ holds the damages tests/test_damages.py runs through the kit's decks
  (named by file stem, each with the verdict it must get); a topic's own recipes are named by their path.
- layout_of_tests/ holds planted test modules (read as text, never collected): documents just past the inline
  limit that must be flagged, and just inside it that must pass.
