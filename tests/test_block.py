"""tide_step.flow.block: the pieces of the ORFS block flow that run without ORFS (fast). The LEF macros are
tests/cases/block/*.lef (one cell t_cell, its OBS differing)."""
from conftest import case_text

from tide_step.flow import block


def test_pin_access_flags_a_pin_under_foreign_metal2():
    # buf_hv_x1's case: the AN Metal2 strap runs over the Metal1 input pin
    blocked = block.pin_access(case_text("block/pin_under_metal2.lef"))
    assert blocked == {"t_cell": ["A"]}


def test_pin_access_free_pin_and_far_metal2():
    assert block.pin_access(case_text("block/pin_free.lef")) == {}
    assert block.pin_access(case_text("block/metal2_far_from_pin.lef")) == {}


def test_pin_access_supply_pins_ignored():
    # a supply pin under Metal2 is not a signal pin the router must reach
    text = case_text("block/supply_under_metal2.lef")
    assert "VSS" not in block.pin_access(text).get("t_cell", [])
