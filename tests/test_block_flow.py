"""The ORFS block end to end, as `make block` runs it but built under tmp: our cells, the flow
with flow/orfs/ (the placer places our cells), the kit's filler, kit DRC (extra rules, density) and LVS,
OpenSTA typ/slow/fast, gate-level simulation; every cell kind of the library in the routed block."""
import json
import re
import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def test_block_routes_clean_and_matches(tmp_path, kit):
    if not os.environ.get("FLOW_HOME") or not Path(os.environ["FLOW_HOME"], "Makefile").is_file():
        pytest.fail("FLOW_HOME (OpenROAD-flow-scripts/flow) is not set: the block test needs the real flow")
    if not (ROOT / "views/tide_step_typ.lib").is_file():
        pytest.fail("views/tide_step_typ.lib missing: the block runs on the committed views")
    b = tmp_path / "block"
    env = dict(os.environ, TS_BLOCK_BUILD=str(b), TS_BLOCK_REPORT=str(tmp_path / "block.md"), NUM_CORES="2",
               TS_BLOCK_SMALL="1")   # the reduced configuration (config.mk); `make block` runs the full v2
    p = subprocess.run(["bash", str(ROOT / "blocks/tide_block/run.sh")], cwd=ROOT, env=env, capture_output=True,
                       text=True, timeout=3600)
    log = (p.stdout + p.stderr)[-3000:]
    so = json.loads((b / "signoff/signoff.json").read_text())
    assert so["lvs_match"], log
    assert so["drc_markers"] == {}, so["drc_markers"]
    assert json.loads((b / "sim/sim.json").read_text())["sim"].startswith("PASS"), log
    sta = json.loads((b / "sta/sta.json").read_text())
    assert all(r["ok"] and r["setup"] > 0 and r["hold"] >= 0 for r in sta.values()), sta
    # the level shifter is timed from our Liberty, and slower at the slow corner
    assert set(sta) == {"typ", "slow", "fast"}, sta
    assert 0.05 < sta["fast"]["probe_delay"] < sta["typ"]["probe_delay"] < sta["slow"]["probe_delay"] < 10, sta
    assert p.returncode == 0, log
    report = (tmp_path / "block.md").read_text()
    assert "of the library (tide_step.lef) are instances of the routed block (6_final.def, fill from " \
           "filler_placement included): all of them." in report, report
    # nobody placed a cell: detailed placement put every cell of ours into our rows
    log = (b / "orfs/logs/ihp-sg13g2/tide_block/base/3_5_place_dp.log").read_text()
    assert re.search(r"tide_step: \d+ cells of ours, 0 outside our rows", log)
