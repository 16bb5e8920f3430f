"""Reports name files relative to the repository ($PDK_ROOT and $PYTHON_EXE for the kit and its Python),
never with the absolute paths of the machine that wrote them."""
import json
import os
import re
from pathlib import Path

from conftest import case_yaml

from tide_step import paths
from tide_step.flow import block

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")


def test_shown_paths():
    assert paths.shown(ROOT / "build/block/signoff/x.gds") == "build/block/signoff/x.gds"
    assert paths.shown(KIT / "ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py") == \
        "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py"
    assert paths.shown(EXE) == "$PYTHON_EXE"
    assert paths.shown("build/cells") == "build/cells"
    cmd = [EXE, KIT / "ihp-sg13g2/libs.tech/lvs/run_lvs.py", f"--layout={ROOT / 'build/b/t.gds'}", "--run_mode=deep"]
    assert paths.shown_cmd(cmd) == \
        "$PYTHON_EXE $PDK_ROOT/ihp-sg13g2/libs.tech/lvs/run_lvs.py --layout=build/b/t.gds --run_mode=deep"


def test_block_report_has_no_machine_paths(tmp_path):
    """The block report, written from a sign-off record that still holds absolute commands (as an earlier
    committed report did), names them relative to the repository."""
    so = tmp_path / "signoff"
    so.mkdir()
    record = case_yaml("report_paths/signoff_absolute.yaml", exe=EXE, kit=KIT, root=ROOT)
    assert str(ROOT) in record["drc_cmd"] and str(ROOT) in record["lvs_cmd"]
    (so / "signoff.json").write_text(json.dumps(record))
    lib = tmp_path / "lib"
    lib.mkdir()
    (lib / "tide_step.lef").write_text("")
    blk = tmp_path / "blk"
    (blk / "src").mkdir(parents=True)
    (blk / "src/tide_block.v").write_text("")
    out = tmp_path / "reports/block.md"
    out.parent.mkdir()
    block.write_report(tmp_path / "orfs", so, lib, blk, out)
    text = out.read_text()
    assert "DRC: `$PYTHON_EXE $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py " \
           "--path=build/block/signoff/tide_block.gds" in text
    assert not re.search(r"(?<![\w$])/(work|tmp|opt|root|home)/", text), text
