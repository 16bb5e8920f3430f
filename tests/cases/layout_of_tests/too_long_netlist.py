"""Planted: a test module with a three-line CDL netlist inline (one line past the limit)."""

CDL = """.SUBCKT inv A Y VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos W=0.74u L=0.13u
.ENDS
"""


def test_uses_it(tmp_path):
    (tmp_path / "inv.cir").write_text(CDL)
