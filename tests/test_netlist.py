"""Tests for tide_step.netlist (CDL reader/writer)."""
import re
from pathlib import Path

import pytest

from tide_step.errors import UserError
from tide_step.netlist import Device, Instance, parse_cdl, write_cdl

from conftest import KIT as KIT_ROOT
from conftest import case_text, case_yaml, edited, fixture

KIT = KIT_ROOT / "libs.ref"
STD = KIT / "sg13g2_stdcell/cdl/sg13g2_stdcell.cdl"
# the kit files are required, never skipped: the `kit` fixture fails the test when the kit is missing
needs_kit = pytest.mark.usefixtures("kit")


def mos_only(src: Path, dst: Path) -> list[str]:
    """Copy a kit CDL, commenting out (line numbers kept) every subckt with a non-MOS card
    and top-level control cards. Returns the kept cell names."""
    out, block, kept = [], None, []
    for ln in src.read_text().splitlines():
        u = ln.strip().upper()
        if block is not None:
            block.append(ln)
            if u.startswith(".ENDS"):
                ok = all(re.match(r"\s*($|[*.+Mm])", l) for l in block)  # only M cards
                if ok:
                    kept.append(block[0].split()[1])
                out += block if ok else ["* " + l for l in block]
                block = None
        elif u.startswith(".SUBCKT"):
            block = [ln]
        else:
            out.append("* " + ln if u.startswith(".") else ln)
    dst.write_text("\n".join(out) + "\n")
    return kept


def w(tmp_path, text, name="t.cdl"):
    p = tmp_path / name
    p.write_text(text)
    return p


# ---------- real kit files ----------

@needs_kit
def test_kit_stdcell(tmp_path):
    kept = mos_only(STD, tmp_path / "std.cdl")
    subs = parse_cdl(tmp_path / "std.cdl")
    assert list(subs) == kept and len(subs) == 83  # all but sg13g2_antennanp (diodes)
    n_m = sum(1 for l in STD.read_text().splitlines() if l.startswith("M"))
    assert sum(len(s.devices) for s in subs.values()) == n_m
    inv = subs["sg13g2_inv_1"]
    assert inv.pins == ["Y", "A", "VDD", "VSS"] and inv.line == STD.read_text().splitlines().index(
        ".SUBCKT sg13g2_inv_1 Y A VDD VSS") + 1
    assert inv.pin_dirs == {"Y": "O", "A": "I", "VDD": "B", "VSS": "B"}
    assert inv.devices[0] == Device("MN0", "sg13_lv_nmos", "Y", "A", "VSS", "VSS", 0.74, 0.13, 1, 1)
    assert inv.nets() == {"Y", "A", "VDD", "VSS"}
    n16 = subs["sg13g2_inv_16"].devices[0]
    assert (n16.w, n16.ng, n16.domain, n16.polarity) == (11.84, 16, "lv", "n")  # W total: 16 x 0.74
    for s in subs.values():  # line numbers point at the real file
        for d in s.devices:
            assert STD.read_text().splitlines()[d.line - 1].startswith(d.name + " ")


@needs_kit
def test_kit_stdcell_diode_rejected():
    with pytest.raises(UserError, match=r"sg13g2_stdcell\.cdl:\d+: unsupported element DD1"):
        parse_cdl(STD)


def test_kit_levelup_ptap_is_unknown_subckt(tmp_path):
    # every io cell has an 'XR0 .. / ptap1' tap card; sg13g2_LevelUp (hv + lv devices, X ptap1 card, copied from
    # the kit's sg13g2_io CDL into tests/fixtures/kit): ptap1 is not a subckt in the file
    p = w(tmp_path, fixture("kit/sg13g2_LevelUp.cdl").read_text())
    with pytest.raises(UserError, match=r"t\.cdl:\d+: instance XR0 .*unknown subckt ptap1"):
        parse_cdl(p)
    p = w(tmp_path, edited("netlist/levelup_without_ptap.yaml"))
    s = parse_cdl(p)["sg13g2_LevelUp"]
    assert [d.domain for d in s.devices].count("hv") == 6
    assert s.devices[2] == Device("MN3", "sg13_hv_nmos", "o", "net4", "vss", "sub!", 1.9, 0.45)
    assert s.pin_dirs["iovdd"] == "B" and s.pin_dirs["o"] == "O"


# ---------- written example (tests/cases/netlist/example.cdl) ----------


def test_example(tmp_path):
    p = w(tmp_path, case_text("netlist/example.cdl"))
    subs = parse_cdl(p)
    assert list(subs) == ["inv", "top"]
    inv, top = subs["inv"], subs["top"]
    assert inv.pin_dirs == {"a": "I", "y": "O", "vdd": "P", "vss": "B"} and inv.line == 3 and inv.path == p
    assert inv.devices == [Device("MN0", "sg13_lv_nmos", "y", "a", "vss", "vss", 0.74, 0.13, 1, 1),
                           Device("MP0", "sg13_lv_pmos", "y", "a", "vdd", "vdd", 1.5, 0.13, 2, 3)]
    assert [d.line for d in inv.devices] == [5, 6]
    assert top.instances == [Instance("XI0", "inv", ("in", "mid", "VDD", "VSS")),
                             Instance("XI1", "inv", ("mid", "out", "VDD", "VSS"))]
    assert top.instances[1].line == 13
    n, pm = top.devices
    assert (n.w, n.l, n.ng, n.domain, n.polarity) == (1.9, 0.45, 2, "hv", "n")
    assert (pm.w, pm.l, pm.domain, pm.polarity) == (3.9, 0.45, "hv", "p")
    assert top.nets() == {"in", "out", "mid", "VDDH", "VDD", "VSS"}


def test_round_trip(tmp_path):
    subs = parse_cdl(w(tmp_path, case_text("netlist/example.cdl")))
    write_cdl(subs["inv"], tmp_path / "inv.cdl")
    text = (tmp_path / "inv.cdl").read_text()
    assert text.startswith("*") and "W=1.5u L=0.13u m=2 ng=3" in text
    assert parse_cdl(tmp_path / "inv.cdl") == {"inv": subs["inv"]}
    # instances: written file holds only this cell, so prepend the child to re-read
    write_cdl(subs["top"], tmp_path / "top.cdl")
    both = w(tmp_path, (tmp_path / "inv.cdl").read_text() + (tmp_path / "top.cdl").read_text(), "both.cdl")
    assert parse_cdl(both) == subs


@needs_kit
def test_round_trip_kit(tmp_path):
    mos_only(STD, tmp_path / "std.cdl")
    for name, s in parse_cdl(tmp_path / "std.cdl").items():
        write_cdl(s, tmp_path / "o.cdl")
        assert parse_cdl(tmp_path / "o.cdl") == {name: s}


# ---------- errors: message names file, line and device/pin (tests/cases/netlist) ----------

ERRORS = case_yaml("netlist/errors.yaml")
HDR = ERRORS["header"]
CASES = [(c["body"], c["line"], c["msg"]) for c in ERRORS["cases"]]


@pytest.mark.parametrize("body,line,msg", CASES, ids=[e[2][:30] for e in CASES])
def test_errors(tmp_path, body, line, msg):
    p = w(tmp_path, HDR + body + ".ENDS\n")
    with pytest.raises(UserError, match=re.escape(f"{p}:{line}: ") + ".*" + msg):
        parse_cdl(p)


def test_missing_ends(tmp_path):
    p = w(tmp_path, case_text("netlist/missing_ends.cdl"))
    with pytest.raises(UserError, match=re.escape(f"{p}:2: ") + r"\.SUBCKT c has no \.ENDS"):
        parse_cdl(p)


def test_ends_without_subckt(tmp_path):
    p = w(tmp_path, case_text("netlist/ends_without_subckt.cdl"))
    with pytest.raises(UserError, match=re.escape(f"{p}:2: ") + r"\.ENDS without"):
        parse_cdl(p)
