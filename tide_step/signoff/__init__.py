"""Sign-off stage: a cell's GDS, its CDL and the kit in; verdicts out. check runs the kit's DRC/LVS decks and
Magic extraction, abut compares every row-continuous shape with the template, truth runs a cell's truth table on
its (extracted) netlist, and run signs off every cell and writes reports/signoff.md
(`python -m tide_step.signoff`). Plain data in, plain data out: paths and netlists in, results and reports out."""


def row_signed_off(row: dict[str, str]) -> bool:
    """The verdict of one row of the sign-off report's table (columns found by their header, any case): DRC
    markers 0, LVS `match`, and the truth-table, template and kit XOR columns, when the report has them, not
    failing (a cell equal to a kit cell is not signed off). The one reading of it for views and figures."""
    low = {k.lower(): v for k, v in row.items()}
    drc = next((v for k, v in low.items() if k.startswith("drc")), "")
    truth = next((v for k, v in low.items() if k.startswith("truth")), "pass")
    return (drc.split(" ")[0] == "0" and low.get("lvs") == "match" and not truth.lower().startswith("fail")
            and low.get("template", "ok").lower().startswith("ok")
            and not low.get("kit xor", "distinct").lower().startswith("equal"))
