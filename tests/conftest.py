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
def lib_build(tmp_path_factory, kit) -> Path:
    """Every cell of cells/*.cir synthesised, extracted and its LEF written once per test run, shared by the xdist
    workers (tests/library.py): the folder with cells/, extract/ and tide_step.lef."""
    import library
    return library.build(tmp_path_factory)
