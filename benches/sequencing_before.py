"""The converters as they were before the power-safety circuits, on the power-sequencing benches, with their costs:
writes reports/power_sequencing_before.json, which `python -m tide_step.studies.sequencing` compares with the cells
of its own run (section "Before and after the power-safety circuits" of reports/power_sequencing.md).

    python benches/sequencing_before.py REV --run DIR [-o reports/power_sequencing_before.json]

REV: the git revision of the earlier cells. DIR: a sequencing run on those cells, made with
    git show REV:cells/<cell>.cir > DIR/cells/<cell>.cir          (every cell that changed since REV)
    tide-step synth DIR/cells/*.cir --rules rules/sg13g2.yaml --template tmpl/two_rail.yaml -o DIR/build/cells
    python -m tide_step.studies.sequencing --cells <those> --build DIR/build --cells-dir DIR/cells \\
        --report DIR/rep/power_sequencing.md --no-plots
The costs (area, delays, energy, lowest VDDL) are read from REV's own committed reports."""
import argparse
import json
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from tide_step.studies import sequencing as S  # noqa: E402


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("rev")
    ap.add_argument("--run", type=Path, required=True, help="folder of the sequencing run on the earlier cells")
    ap.add_argument("-o", type=Path, default=ROOT / "reports/power_sequencing_before.json")
    a = ap.parse_args()
    run = json.loads((a.run / "rep/power_sequencing.json").read_text())
    with tempfile.TemporaryDirectory() as tmp:
        for name in ("layout_quality.json", "mc_study.json", "down_shifters.json"):
            text = subprocess.run(["git", "show", f"{a.rev}:reports/{name}"], cwd=ROOT, capture_output=True,
                                  text=True, check=True).stdout
            (Path(tmp) / name).write_text(text)
        cost = S.costs(Path(tmp))
    rev = subprocess.run(["git", "rev-parse", "--short", a.rev], cwd=ROOT, capture_output=True, text=True,
                         check=True).stdout.strip()
    out = {"about": f"the cells of revision {rev}, synthesised and extracted the same way, on the same benches "
                    f"(corners {', '.join(run['corners'])})",
           "command": f"python benches/sequencing_before.py {rev} --run DIR (DIR: {run['command']})",
           "cells": {c: {"worst": r["worst"], "iso": r["iso"], "cost": cost.get(c, {})}
                     for c, r in run["cells"].items()}}
    a.o.write_text(json.dumps(out, indent=1, default=float) + "\n")
    print(f"{a.o}: {len(out['cells'])} cells")
    return 0


if __name__ == "__main__":
    sys.exit(main())
