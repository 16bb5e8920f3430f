import os
from pathlib import Path

import pytest

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
TIDE_STEP = Path(__file__).resolve().parents[1] / ".venv" / "bin" / "tide-step"


@pytest.fixture(scope="session")
def kit() -> Path:
    if not (KIT / "libs.tech/klayout/tech/drc").is_dir():
        pytest.fail(f"IHP SG13G2 kit not found at {KIT}: the tests need the real kit")
    return KIT


@pytest.fixture(scope="session")
def library(tmp_path_factory, kit) -> dict:
    """Every cell of cells/*.cir synthesised once per test session (two processes, no PNG): name -> CellResult.
    A cell that cannot be synthesised fails the tests that use this build."""
    from tide_step.layout import synth
    root = Path(__file__).resolve().parents[1]
    r, t, geo = synth.load_context(root / "rules/sg13g2.yaml", root / "tmpl/two_rail.yaml")
    done, failed = synth.synth_each(sorted((root / "cells").glob("*.cir")), r, t, geo,
                                    tmp_path_factory.mktemp("library"), png=False, jobs=2)
    if failed:
        pytest.fail(f"cells not synthesised: {failed}")
    return {c.name: c for c in done}
