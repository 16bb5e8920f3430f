"""Planted: documents just inside the limit (two lines each), long docstrings and prose; nothing here is flagged.

A docstring may run over many lines:
.SUBCKT and MACRO in a docstring are prose about them, not an input.
"""

CDL = ".SUBCKT c a b VDD VSS\n.ENDS\n"
YAML = "rules:\n- name: M1.b\n"
LEF = """MACRO t_cell
END t_cell"""
DECK = f"""* deck {1 + 1}
.tran 1n 10n
"""
REPORT = "| cell | area |\n|---|---|\n"
MESSAGE = """the planted cell was not found
in the layout, so nothing was changed; check the recipe
and the layer it names"""


def test_something():
    """A test's docstring may be long, too:
    MN0 Y A VSS VSS sg13_lv_nmos W=0.74u L=0.13u
    read_liberty x.lib
    """
    assert CDL and YAML and LEF and DECK and REPORT and MESSAGE
