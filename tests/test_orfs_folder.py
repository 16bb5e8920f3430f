"""flow/orfs: the user-facing ORFS integration folder, checks that need no ORFS run."""
import re
from pathlib import Path

from conftest import edited

from tide_step.flow import orfs

ROOT = Path(__file__).resolve().parents[1]


def test_site_tcl_matches_template(tmp_path):
    assert orfs.main(["--check", "-o", str(ROOT / "flow/orfs/site.tcl"),
                      "--template", str(ROOT / "tmpl/two_rail.yaml")]) == 0
    stale = tmp_path / "site.tcl"
    stale.write_text(edited("orfs_folder/site_tcl_stale.yaml"))
    assert orfs.main(["--check", "-o", str(stale), "--template", str(ROOT / "tmpl/two_rail.yaml")]) == 1


def test_site_tcl_has_every_rail_and_the_vddl_track():
    text = (ROOT / "flow/orfs/site.tcl").read_text()
    for net in ("VDDH", "VSS", "VDDL"):
        assert re.search(rf"^\s+{net} {{layer Metal1 y [\d.]+ width [\d.]+}}", text, re.M), net
    assert re.search(r"^\s+VDDL {layer Metal2 y 11.04 width 0.3}", text, re.M)


def test_readme_user_lines_at_most_30():
    """The lines a user adds for tide-step: the code block under 'What you add' minus their own design lines."""
    text = (ROOT / "flow/orfs/README.md").read_text()
    sec = text.split("## What you add to your config.mk", 1)[1].split("\n## ", 1)[0]
    code = [l for l in sec.splitlines() if l.startswith("    ") and l.strip()]
    start = next(i for i, l in enumerate(code) if "tide-step" in l)
    ours = code[start + 1:]
    assert 0 < len(ours) <= 30, ours
    assert any("include $(TIDE_STEP)/flow/orfs/tide_step.mk" in l for l in ours)


def test_no_cell_placed_by_hand():
    """No FIRM/LOCKED/PLACED status and no setLocation in the integration folder or the block's own Tcl."""
    for f in list((ROOT / "flow/orfs").rglob("*.tcl")) + list((ROOT / "blocks/tide_block").rglob("*.tcl")):
        text = f.read_text()
        code = "\n".join(l.split("#", 1)[0] for l in text.splitlines())
        assert "setPlacementStatus" not in code and "setLocation" not in code, f
        assert "place_inst" not in code and "place_cell" not in code, f


def test_block_uses_only_the_folder():
    """The block's config includes flow/orfs/tide_step.mk and sets none of the hooks the folder provides."""
    cfg = (ROOT / "blocks/tide_block/config.mk").read_text()
    assert "flow/orfs/tide_step.mk" in cfg
    for hook in ("PRE_FLOORPLAN_TCL", "POST_FLOORPLAN_TCL", "PDN_TCL", "POST_PDN_TCL", "FILL_CELLS"):
        assert not re.search(rf"^\s*export\s+{hook}\b", cfg, re.M), hook
