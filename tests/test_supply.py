"""Every supply a user gives is checked by tide_step.supply before anything runs: a value just past each limit
(0, below zero, not a number, above the devices' rating, at or above the other supply) ends with exit code 2,
one line naming the option, the value and the allowed range, and no output; a value just inside is taken."""
import json
import math
import re
import subprocess
from pathlib import Path

import pytest

from tide_step import supply
from tide_step.charz import mc, mc_down, sim
from tide_step.errors import UserError
from tide_step.studies import size

ROOT = Path(__file__).resolve().parents[1]
CLI = ROOT / ".venv/bin/tide-step"
PY = ROOT / ".venv/bin/python"
KIT = sim.KIT


def one_line_error(p, *needles):
    assert p.returncode == 2, p.stdout + p.stderr
    assert "Traceback" not in p.stderr and len(p.stderr.strip().splitlines()) == 1, p.stderr
    for n in needles:
        assert str(n) in p.stderr, (n, p.stderr)


def run(*args, cwd=ROOT, exe=CLI):
    return subprocess.run([str(exe), *map(str, args)], capture_output=True, text=True, cwd=cwd, timeout=600)


# ------------------------------------------------------------------------------------------------ the check itself
@pytest.mark.parametrize("vddl, vddh", [
    (supply.LV_MAX, 3.3),          # the highest input supply: the thin-oxide rating
    (0.01, 3.3),                   # just above 0
    (1.19, 1.2),                   # just below the output supply
    (1.2, supply.HV_MAX),          # the highest output supply
])
def test_up_just_inside_is_taken(vddl, vddh):
    assert supply.check(vddl, vddh, "up", {"VDDL": "--vddl"}) == (vddl, vddh)


@pytest.mark.parametrize("vddl, vddh, blamed, allowed", [
    (supply.LV_MAX + 0.01, 3.3, "--vddl 1.66 V", "(0, 1.65] V"),     # above the thin-oxide rating
    (0.0, 3.3, "--vddl 0 V", "(0, 1.65] V"),
    (-0.01, 3.3, "--vddl -0.01 V", "(0, 1.65] V"),
    (math.nan, 3.3, "--vddl nan V", "(0, 1.65] V"),
    (math.inf, 3.3, "--vddl inf V", "(0, 1.65] V"),
    (1.21, 1.2, "--vddl 1.21 V", "(0, 1.2) V"),                       # VDDL = VDDH + 0.01
    (1.2, 1.2, "--vddl 1.2 V", "(0, 1.2) V"),                         # equal: no level-up either
    (1.2, supply.HV_MAX + 0.01, "VDDH 3.61 V", "(1.2, 3.6] V"),       # the output supply above its rating
    (1.2, 0.0, "VDDH 0 V", "(1.2, 3.6] V"),
])
def test_up_just_past_is_refused(vddl, vddh, blamed, allowed):
    with pytest.raises(UserError) as e:
        supply.check(vddl, vddh, "up", {"VDDL": "--vddl"}, where=" at typ")
    msg = str(e.value)
    assert "\n" not in msg and msg.startswith(blamed) and f"allowed {allowed}" in msg and " at typ" in msg, msg
    assert "level-up converter" in msg


def test_the_option_given_is_the_one_named():
    """Both supplies in range, but the output one given at or below the input: the message names that option."""
    with pytest.raises(UserError, match=r"^--vddh 1\.19 V .*allowed \(1\.2, 3\.6\] V.*input supply VDDL = 1\.2 V"):
        supply.check(1.2, 1.19, "up", {"VDDH": "--vddh"})
    assert supply.check(1.2, 1.21, "up", {"VDDH": "--vddh"}) == (1.2, 1.21)


@pytest.mark.parametrize("vddl, vddh, ok, needle", [
    (1.2, 3.3, True, ""),
    (1.2, supply.HV_MAX, True, ""),
    (supply.LV_MAX, 3.3, True, ""),
    (1.19, 1.2, True, ""),
    (1.2, supply.HV_MAX + 0.01, False, "down-shifter's input supply VDDH"),
    (supply.LV_MAX + 0.01, 3.3, False, "down-shifter's output supply VDDL"),
    (1.21, 1.2, False, "input supply VDDH must be above its output supply VDDL = 1.21 V"),
    (0.0, 3.3, False, "output supply VDDL must be > 0"),
    (1.2, -3.3, False, "VDDH -3.3 V"),
])
def test_down_shifter_is_the_mirror(vddl, vddh, ok, needle):
    if ok:
        assert supply.check(vddl, vddh, "down") == (vddl, vddh)
    else:
        with pytest.raises(UserError, match=re.escape(needle)):
            supply.check(vddl, vddh, "down")


def test_every_characterised_corner_is_inside_and_the_limits_are_the_kits():
    for name, (_, _, vl, vh) in {**sim.CORNERS, **sim.SWEEP_CORNERS}.items():
        supply.check(vl, vh, "up", where=f" at {name}")
        supply.check(vl, vh, "down", where=f" at {name}")
    # the highest supplies the kit's own IO library is characterised at (both its 1.2 V and 1.5 V core sets)
    vmap = {}
    for lib in sorted((KIT / "libs.ref/sg13g2_io/lib").glob("*.lib")):
        for net, v in re.findall(r"voltage_map\s*\(\s*(\w+)\s*,\s*([0-9.]+)\s*\)", lib.read_text()[:20000]):
            vmap.setdefault(net, []).append(float(v))
    assert max(vmap["iovdd"]) == supply.HV_MAX and max(vmap["vdd"]) == supply.LV_MAX, vmap
    assert max(c[3] for c in sim.CORNERS.values()) == supply.HV_MAX


def test_the_runners_refuse_a_point_outside_the_ranges(tmp_path):
    """The last line of defence: a Point built by any caller is checked before ngspice or any file."""
    with pytest.raises(UserError, match=r"VDDL 5 V is out of range for spblc_x1 typ"):
        mc.run_point(mc.Point("spblc_x1", "typ", 5.0, 3.3, 2, 1, "schematic"), "", None, 2e-14)
    with pytest.raises(UserError, match=r"VDDH 3\.61 V is out of range for dnlc_x1 typ.*down-shifter"):
        mc_down.run_point(mc.Point("dnlc_x1", "typ", 1.2, 3.61, 2, 1, "schematic"), "", 2e-14)
    with pytest.raises(UserError, match=r"VDDL 3\.4 V .*down-shifter's output supply VDDL"):
        mc_down.run_point(mc.Point("dnlc_x1", "typ", 3.4, 3.3, 2, 1, "schematic"), "", 2e-14)


# ------------------------------------------------------------------------------------------------ tide-step mc
@pytest.mark.parametrize("vddl, corner", [
    ("5", "typ"),             # the reported case
    ("1.66", "typ"),          # rating + 0.01
    ("3.31", "typ"),          # VDDH + 0.01
    ("1.66", "slow"),
    ("0", "typ"),
    ("-0.01", "typ"),
    ("nan", "typ"),
    ("inf", "fast"),
])
def test_mc_vddl_out_of_range(tmp_path, vddl, corner):
    b = tmp_path / "build"
    p = run("mc", "spblc_x1", "--samples", 2, "--corner", corner, f"--vddl={vddl}", "--cells", ROOT / "cells",
            "--build", b)
    one_line_error(p, f"--vddl {vddl} V", f"at {corner}", "allowed (0, 1.65] V", "below its output supply VDDH")
    assert not b.exists()   # nothing synthesised, extracted or written


def test_mc_vddl_refused_leaves_the_default_build_untouched(tmp_path):
    """Run where the default build/ would be written (build/cells, build/mc): none appears."""
    p = run("mc", "spblc_x1", "--samples", 2, "--corner", "typ,slow", "--vddl", "5", "--cells", ROOT / "cells",
            cwd=tmp_path)
    one_line_error(p, "--vddl 5 V", "allowed (0, 1.65] V")
    assert list(tmp_path.iterdir()) == []
    one_line_error(run("mc", "spblc_x1", "--vddl", "abc", cwd=tmp_path), "--vddl", "'abc'", "(0, 1.65] V")
    assert list(tmp_path.iterdir()) == []


def test_mc_vddl_at_the_rating_is_taken(tmp_path):
    """The highest allowed input supply runs (2 samples, schematic) and writes its result."""
    b = tmp_path / "build"
    p = run("mc", "spblc_x1", "--samples", 2, "--corner", "typ", "--vddl", "1.65", "--schematic", "--cells",
            ROOT / "cells", "--build", b)
    assert p.returncode == 0, p.stderr
    assert "VDDL=1.650 V" in p.stdout and "converts 2/2" in p.stdout, p.stdout
    res = json.loads((b / "mc/spblc_x1_typ_schematic_vddl1.650_n2_s1.json").read_text())
    assert res["vddl"] == 1.65 and res["vddh"] == 3.3 and res["converts"] == 2


# ------------------------------------------------------------------------------------------------ size
@pytest.mark.parametrize("vddl, corners, needle", [
    ("1.66", "typ", "--vddl 1.66 V is out of range for typ: allowed (0, 1.65] V"),
    ("0.9,1.66", "typ,slow", "--vddl 1.66 V is out of range for slow"),
    ("0", "typ", "--vddl 0 V is out of range for typ"),
    ("-0.1", "typ", "--vddl -0.1 V is out of range"),
    ("nan", "typ", "--vddl nan V"),
    ("abc", "typ", "'abc' is not a number"),
    ("1.33", "typ", "allowed 0.3 .. 1.32 V"),      # the sizing's own window, just past
    ("0.29", "typ", "allowed 0.3 .. 1.32 V"),
    ("1.189", "slow", "allowed 0.3 .. 1.188 V"),
])
def test_size_vddl_out_of_range(tmp_path, vddl, corners, needle):
    b = tmp_path / "build"
    one_line_error(run("size", "cclc_x1", "--vddl", vddl, "--corner", corners, "--build", b, "--no-write"),
                   "size: ", needle)
    assert not b.exists()
    one_line_error(run("-m", "tide_step.studies.size", "--cells", "cclc_x1", f"--vddl={vddl}", "--corner", corners,
                       "--build", b, "--report", tmp_path / "sizing.md", exe=PY), needle)
    assert list(tmp_path.iterdir()) == []


def test_size_vddl_just_inside_is_taken():
    assert size.parse_targets("1.32", "typ") == {"typ": 1.32}
    assert size.parse_targets("0.3,1.188", "typ,slow") == {"typ": 0.3, "slow": 1.188}
    assert size.parse_targets("1.452", "fast") == {"fast": 1.452}


# ------------------------------------------------------------------------------------------------ benches, mc_down
def test_cmlc_bench_vddl(tmp_path):
    import importlib.util
    spec = importlib.util.spec_from_file_location("cmlc_vddl", ROOT / "benches/cmlc/vddl.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    assert bench.fixed_vddl("typ=1.65,slow=0.3", ["typ", "slow"]) == {"typ": 1.65, "slow": 0.3}
    with pytest.raises(UserError, match=r"--vddl 1\.66 V is out of range at slow"):
        bench.fixed_vddl("typ=0.8,slow=1.66", ["typ", "slow"])
    work = ROOT / "build/cmlc_vddl"
    before = sorted(work.iterdir()) if work.is_dir() else None
    for v, needle in (("1.66", "--vddl 1.66 V"), ("0", "--vddl 0 V"), ("typ=0.8", "no value for the corner slow")):
        one_line_error(run(ROOT / "benches/cmlc/vddl.py", "{}", "--vddl", v, exe=PY), needle)
    assert (sorted(work.iterdir()) if work.is_dir() else None) == before   # no layout was made


def test_mc_down_bad_corner_is_one_line(tmp_path):
    out = tmp_path / "out"
    one_line_error(run("-m", "tide_step.charz.mc_down", "dnlc_x1", "--corner", "typ,hot", "--out", out, exe=PY),
                   "'hot'")
    assert not out.exists()
