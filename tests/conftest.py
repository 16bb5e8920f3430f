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
