"""Real runs of the kit's sign-off decks through tide_step.signoff.check (no mocks)."""
import re

import klayout.db as kdb
import pytest

import faults
from conftest import apply_edits, case_text, case_yaml, edited

from tide_step.errors import UserError
from tide_step.signoff import check

STD = check.kit_root() / "libs.ref/sg13g2_stdcell"
INV = "sg13g2_inv_1"


@pytest.fixture(scope="module")
def tmp(tmp_path_factory):
    return tmp_path_factory.mktemp("check")


@pytest.fixture(scope="module")
def m1_gds(tmp):
    """Cells BAD/GOOD: two Metal1 0.5 x 2 um bars spaced 0.10 um (< M1.b 0.18) / 1.0 um
    (tests/cases/check/m1_spacing.yaml)."""
    return faults.draw("check/m1_spacing.yaml", tmp / "m1.gds")


@pytest.fixture(scope="module")
def inv_gds(tmp):
    """The kit's own sg13g2_inv_1, alone in a temp GDS."""
    src = kdb.Layout()
    src.read(str(STD / "gds/sg13g2_stdcell.gds"))
    ly = kdb.Layout()
    ly.dbu = src.dbu
    ly.create_cell(INV).copy_tree(src.cell(INV))
    path = tmp / "inv.gds"
    ly.write(str(path))
    return path


def _inv_cdl() -> str:
    text = (STD / "cdl/sg13g2_stdcell.cdl").read_text()
    m = re.search(rf"^\.SUBCKT {INV} .*?^\.ENDS", text, re.M | re.S | re.I)
    return m.group(0) + "\n"


CDL = _inv_cdl()
BROKEN = {  # one device W changed / NMOS drain and gate nets swapped (recipes in tests/cases/check)
    "w": edited("check/inv_1_nmos_wider.yaml", CDL),
    "nets": edited("check/inv_1_nmos_drain_gate_swapped.yaml", CDL),
}


def _write(tmp, name, body, comment=True):
    p = tmp / name
    p.write_text(("* test netlist\n" if comment else "") + body)
    return p


def test_broken_variants_change_exactly_one_device(tmp):
    """Each broken variant, read back as a netlist, differs from the kit's cell in exactly the planted way
    (a text edit that missed would leave the devices equal and the LVS tests below would test nothing)."""
    from tide_step.netlist import parse_cdl
    good = {d.name: d for d in parse_cdl(_write(tmp, "inv_good.cdl", CDL))[INV].devices}
    got = {}
    for kind, body in BROKEN.items():
        bad = {d.name: d for d in parse_cdl(_write(tmp, f"inv_chk_{kind}.cdl", body))[INV].devices}
        got[kind] = {n: (good[n], bad[n]) for n in good if good[n] != bad[n]}
    assert list(got["w"]) == ["MN0"]
    g, b = got["w"]["MN0"]
    assert (g.w, b.w) == (0.74, 1.0) and (g.d, g.g) == (b.d, b.g)
    assert list(got["nets"]) == ["MN0"]
    g, b = got["nets"]["MN0"]
    assert (b.d, b.g) == (g.g, g.d) == ("A", "Y") and b.w == g.w


def test_drc_spacing_violation(m1_gds, tmp):
    r = check.run_drc(m1_gds, "BAD", tmp / "drc_bad")
    print(f"BAD: {r.markers} in {r.seconds:.1f} s")
    assert r.markers.get("M1.b", 0) > 0 and not r.clean and r.lyrdb.is_file()


def test_drc_clean(m1_gds, tmp):
    r = check.run_drc(m1_gds, "GOOD", tmp / "drc_good")
    print(f"GOOD: {r.markers} in {r.seconds:.1f} s")
    assert r.clean and r.total == 0 and r.markers == {} and r.lyrdb.is_file()


def test_drc_crash_is_not_clean(tmp):
    bad = _write(tmp, "not_a.gds", case_text("check/not_a_gds.txt"), comment=False)
    with pytest.raises(RuntimeError, match="no single lyrdb"):
        check.run_drc(bad, "X", tmp / "drc_crash")


def test_drc_crashed_deck_is_not_clean(m1_gds, tmp, monkeypatch):
    """run_drc.py --mp logs a deck that died (the extra-rules deck killed by signal 11 was seen) and merges the
    others' reports with exit 0: the real output of a clean run, with one deck's completion line gone, must
    not read as clean."""
    import shutil
    real = check.run_drc(m1_gds, "GOOD", tmp / "drc_deck_real", mp=2)
    assert real.clean
    saved = {f.name: f.read_bytes() for f in real.run_dir.iterdir() if f.suffix in (".lyrdb", ".log")}
    died = case_yaml("check/maximal_deck_died.yaml")
    deck = next(n for n in saved if n.endswith(died["log"]))
    saved[deck] = apply_edits(saved[deck].decode("latin-1"), died, "maximal_deck_died").encode("latin-1")
    run_dir = tmp / "drc_deck_crash"
    shutil.rmtree(run_dir, ignore_errors=True)

    def replay(cmd, log, cwd=None, rc=None, timeout=None):
        for n, b in saved.items():
            (run_dir / n).write_bytes(b)
        rc.append(0)
        return "ERROR : sg13g2_maximal generated an exception: ...", 1.0
    monkeypatch.setattr(check, "_run", replay)
    with pytest.raises(RuntimeError, match="did not complete.*sg13g2_maximal"):
        check.run_drc(m1_gds, "GOOD", run_dir, mp=2)


def test_drc_klayout_crash_is_run_again(m1_gds, tmp, monkeypatch):
    """A KLayout crash (signal 11 at deck teardown) is no verdict: the run is repeated, and only a run that
    finished counts; a run that keeps crashing is an error, never clean."""
    real = check.run_drc(m1_gds, "GOOD", tmp / "drc_crash_real", mp=2)
    saved = {f.name: f.read_bytes() for f in real.run_dir.iterdir() if f.suffix in (".lyrdb", ".log")}
    run_dir = tmp / "drc_crash_again"
    calls = []

    def crash_then_finish(cmd, log, cwd=None, rc=None, timeout=None, crashes=1):
        calls.append(cmd)
        for n, b in saved.items():
            (run_dir / n).write_bytes(b)
        if len(calls) <= crashes:
            rc.append(1)
            return "CalledProcessError: Command 'klayout -b ...' returned non-zero exit status 11.", 1.0
        rc.append(0)
        return "", 1.0
    monkeypatch.setattr(check, "_run", crash_then_finish)
    r = check.run_drc(m1_gds, "GOOD", run_dir, mp=2)
    assert r.clean and len(calls) == 2
    assert any(c.startswith("--density_thr=") for c in map(str, calls[0]))
    calls.clear()
    monkeypatch.setattr(check, "_run", lambda *a, **k: crash_then_finish(*a, **k, crashes=99))
    with pytest.raises(RuntimeError, match="crashed 3 times"):
        check.run_drc(m1_gds, "GOOD", run_dir, mp=2)
    # a run that hangs past its timeout is killed (check._run) and run again the same way
    timeouts = []

    def hang_then_finish(cmd, log, cwd=None, rc=None, timeout=None):
        timeouts.append(timeout)
        if len(timeouts) == 1:
            raise check._ToolHang(f"run_drc.py did not finish in {timeout:.0f} s (killed)")
        return crash_then_finish(cmd, log, cwd, rc, crashes=0)
    monkeypatch.setattr(check, "_run", hang_then_finish)
    r = check.run_drc(m1_gds, "GOOD", run_dir, mp=2, timeout=5)
    assert r.clean and timeouts == [5, 5]


def test_lvs_match(inv_gds, tmp):
    r = check.run_lvs(inv_gds, _write(tmp, "inv.cdl", CDL), INV, tmp / "lvs_ok")
    print(f"LVS match in {r.seconds:.1f} s\n{r.summary}")
    assert r.match and "Congratulations" in r.summary


@pytest.mark.parametrize("kind", sorted(BROKEN))
def test_lvs_mismatch(inv_gds, tmp, kind):
    r = check.run_lvs(inv_gds, _write(tmp, f"inv_{kind}.cdl", BROKEN[kind]), INV, tmp / f"lvs_{kind}")
    print(f"LVS {kind} in {r.seconds:.1f} s\n{r.summary}")
    assert not r.match


def test_magic_extract_sim(inv_gds, tmp):
    sp = check.magic_extract(inv_gds, INV, tmp / "mag_sim").read_text()
    assert re.search(r"^X\S* .*sg13_lv_nmos", sp, re.M) and re.search(r"^X\S* .*sg13_lv_pmos", sp, re.M)


@pytest.fixture(scope="module")
def inv_lvs_spice(inv_gds, tmp):
    return check.magic_extract(inv_gds, INV, tmp / "mag_lvs", mode="lvs")


def test_netgen_match(inv_lvs_spice, tmp):
    # CDL without a leading comment: netgen_lvs must prepend one
    assert check.netgen_lvs(inv_lvs_spice, _write(tmp, "inv_nc.cdl", CDL, comment=False), INV, tmp / "ng_ok")


@pytest.mark.parametrize("kind", sorted(BROKEN))
def test_netgen_mismatch(inv_lvs_spice, tmp, kind):
    assert not check.netgen_lvs(inv_lvs_spice, _write(tmp, f"inv_{kind}.cdl", BROKEN[kind]), INV, tmp / f"ng_{kind}")


def test_magic_stale_spice_refused(tmp):
    out = tmp / "mag_stale"
    out.mkdir()
    (out / "NOPE.spice").write_text("* old\n")
    empty = tmp / "empty.gds"
    kdb.Layout().write(str(empty))
    with pytest.raises(RuntimeError, match="NOT refreshed"):
        check.magic_extract(empty, "NOPE", out)


def test_missing_kit(monkeypatch, tmp):
    monkeypatch.setenv("PDK_ROOT", str(tmp / "nowhere"))
    with pytest.raises(UserError, match="ihp-sg13g2"):
        check.run_drc(tmp / "x.gds", "X", tmp / "d")


def test_a_hung_tool_is_killed_with_its_children_and_never_read(tmp_path):
    """run_drc's guard against a hung KLayout deck: past the timeout the whole process group is killed (the
    child that would otherwise hold the pipe open too) and _ToolHang is raised, which run_drc runs again."""
    import time
    t0 = time.monotonic()
    with pytest.raises(check._ToolHang, match="did not finish in 1 s"):
        check._run(["bash", "-c", "sleep 30 & sleep 30; echo done"], tmp_path / "log", timeout=1)
    assert time.monotonic() - t0 < 10
    assert "done" not in (tmp_path / "log").read_text()
