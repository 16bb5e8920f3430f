"""The whole library rebuilt from its committed sources, once per test run (shared by the xdist workers under a
file lock): every cell of cells/ synthesised with the committed rule table and template, extracted with Magic
for simulation, and the LEF written from the fresh layouts the way `tide-step views` writes it."""
from __future__ import annotations

import fcntl
import os
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RULES = ROOT / "rules/sg13g2.yaml"
TMPL = ROOT / "tmpl/two_rail.yaml"
SOURCES = sorted((ROOT / "cells").glob("*.cir"))
VIEWS = ROOT / "views"


def jobs() -> int:
    return max(1, min(4, os.cpu_count() or 1))


def _build(root: Path) -> None:
    from tide_step import template
    from tide_step.charz import sim
    from tide_step.layout import synth
    from tide_step.views import build as views
    r, t, geo = synth.load_context(RULES, TMPL)
    cells = root / "cells"
    done, failed = synth.synth_each(SOURCES, r, t, geo, cells, png=False, jobs=jobs())
    assert not failed, failed
    items = views.load_specs(cells, SOURCES, None, log=lambda *a: None, template=template.load(TMPL))
    views.write_lef([(g, s) for g, s, _ in items], t, root / "tide_step.lef")

    def extract(item):
        gds, _, spec = item
        if spec.kind not in ("logic", "tie"):
            return
        text = sim.extract(gds, spec.name, root / "extract" / spec.name)
        (root / "extract" / f"{spec.name}.spice").write_text(text)
    with ThreadPoolExecutor(jobs()) as ex:
        list(ex.map(extract, items))


def shared_folder(tmp_path_factory, name: str, make) -> Path:
    """A folder of this test run built once by `make(folder)` for all xdist workers: the first worker that asks
    builds it (under a file lock in the run's shared base temp), the others wait and reuse it."""
    base = tmp_path_factory.getbasetemp()   # under xdist: per worker; its parent is this run's, shared
    root = (base.parent if os.environ.get("PYTEST_XDIST_WORKER") else base) / name
    root.mkdir(exist_ok=True)
    with open(root / ".lock", "w") as lk:
        fcntl.flock(lk, fcntl.LOCK_EX)
        if not (root / "done").is_file():
            for p in root.iterdir():
                if p.name != ".lock":
                    shutil.rmtree(p) if p.is_dir() else p.unlink()
            make(root)
            (root / "done").write_text("ok")
    return root


def build(tmp_path_factory) -> Path:
    """The shared library build (see the module docstring)."""
    return shared_folder(tmp_path_factory, "tide_library", _build)


def names() -> list[str]:
    from tide_step.netlist import parse_cdl
    out = []
    for p in SOURCES:
        out += list(parse_cdl(p))
    return sorted(out)


def macros(lef_text: str) -> dict[str, str]:
    """MACRO name -> its lines, from `MACRO name` to `END name`."""
    out, cur, lines = {}, None, []
    for ln in lef_text.splitlines():
        if ln.startswith("MACRO "):
            cur, lines = ln.split()[1], [ln]
        elif cur is not None:
            lines.append(ln)
            if ln.strip() == f"END {cur}":
                out[cur] = "\n".join(lines)
                cur = None
    return out


def cell_groups(lib_text: str) -> dict[str, list[str]]:
    """cell name -> the lines of its `cell (name) { ... }` group in a Liberty file written by tide-step."""
    out, cur = {}, None
    for ln in lib_text.splitlines():
        if ln.startswith("  cell ("):
            cur = ln.split("(")[1].split(")")[0]
            out[cur] = [ln]
        elif cur is not None:
            out[cur].append(ln)
            if ln == "  }":
                cur = None
    return out
