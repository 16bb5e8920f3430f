"""tide_step.block: the pieces of the ORFS block flow that run without ORFS (fast)."""
import shutil
import subprocess
from pathlib import Path

import pytest

from tide_step import block
from tide_step.netlist import parse_cdl

MACRO = """MACRO t_cell
  CLASS CORE ;
  SIZE 2.4 BY 11.34 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.575 3.385 0.785 3.815 ;
    END
  END A
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0 6.4 2.4 6.84 ;
    END
  END VSS
  OBS
{obs}  END
END t_cell
"""


def test_pin_access_flags_a_pin_under_foreign_metal2():
    # buf_hv_x1's case: the AN Metal2 strap runs over the Metal1 input pin
    blocked = block.pin_access(MACRO.format(obs="    LAYER Metal2 ;\n      RECT 0.12 3.6 1.655 3.8 ;\n"))
    assert blocked == {"t_cell": ["A"]}


def test_pin_access_free_pin_and_far_metal2():
    assert block.pin_access(MACRO.format(obs="")) == {}
    assert block.pin_access(MACRO.format(obs="    LAYER Metal2 ;\n      RECT 0.12 5.0 1.655 5.2 ;\n")) == {}


def test_pin_access_supply_pins_ignored():
    # a supply pin under Metal2 is not a signal pin the router must reach
    text = MACRO.format(obs="    LAYER Metal2 ;\n      RECT 0 6.3 2.4 6.9 ;\n")
    assert "VSS" not in block.pin_access(text).get("t_cell", [])


def _cir(tmp_path: Path, text: str) -> Path:
    p = tmp_path / "x.cir"
    p.write_text(text)
    return p


ISO = """* test
.SUBCKT t_iso A EN Y VDDL VDDH VSS
*.PININFO A:I EN:I Y:O VDDL:P VDDH:P VSS:G
*.TIDE function=Y=A&EN enable=EN clamp=0 supply_A=VDDL supply_EN=VDDL
MN0 Y A VSS VSS sg13_hv_nmos W=0.74u L=0.45u m=1
MP0 X EN VDDL VDDL sg13_lv_pmos W=1.12u L=0.13u m=1
.ENDS
"""


def test_function_line_with_options(tmp_path):
    p = _cir(tmp_path, ISO)
    assert block.functions(p) == {"Y": "A&EN"}
    assert block.tide_opts(p)["supply_EN"] == "VDDL"


def test_default_function_for_a_converter_without_tide_line(tmp_path):
    sub = parse_cdl(_cir(tmp_path, ISO.replace("*.TIDE function=Y=A&EN enable=EN clamp=0 "
                                               "supply_A=VDDL supply_EN=VDDL\n", "")))["t_iso"]
    assert block.default_function(sub) == {"Y": "A&EN"}


def test_temp_liberty_marks_placeholder_and_level_shifter(tmp_path):
    p = _cir(tmp_path, ISO)
    sub = parse_cdl(p)["t_iso"]
    out = tmp_path / "t.lib"
    block.temp_liberty([(p, sub)], {"t_iso": (4.8, 11.34)}, out)
    text = out.read_text()
    assert "TEMPORARY placeholder" in text
    assert "is_level_shifter : true;" in text and "is_isolation_cell : true;" in text
    assert 'function : "A*EN";' in text
    assert "related_power_pin : VDDH;" in text  # the output lives on VDDH


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog not on PATH")
def test_verilog_models_compile_and_behave(tmp_path):
    cells = tmp_path / "cells"
    cells.mkdir()
    (cells / "t_iso.cir").write_text(ISO)
    models = tmp_path / "m.v"
    models.write_text(block.verilog_models(cells))
    tb = tmp_path / "tb.v"
    tb.write_text("""module tb; reg a, en; wire y; t_iso u(.A(a), .EN(en), .Y(y));
  initial begin a=1; en=0; #1 if (y !== 0) $display("BAD"); en=1; #1 if (y !== 1) $display("BAD");
  $display("DONE"); end endmodule
""")
    subprocess.run(["iverilog", "-o", str(tmp_path / "t.vvp"), str(tb), str(models)], check=True)
    out = subprocess.run(["vvp", "-n", str(tmp_path / "t.vvp")], capture_output=True, text=True).stdout
    assert "DONE" in out and "BAD" not in out
