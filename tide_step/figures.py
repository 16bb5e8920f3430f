"""The list of promised figures not yet met: reports/open_figures.md, from reports/targets.yaml and the
measured reports.

    python -m tide_step.figures            # write reports/open_figures.md (make figures)
    python -m tide_step.figures --check    # also exit 1 while the list has a row (make release)

## reports/targets.yaml

A YAML list; one entry per promised figure (add yours at the end, one entry per figure of your issue):

    - issue: 13                                   # the issue that promises it
      what: "{cell} lowest VDDL, >= 99 % of 200 mismatch samples convert, extracted, typ"
      cells: [cmlc_x1, cmlc_x2]                   # optional: one row per cell; {cell} is replaced everywhere
      target: "<= 0.80 V"                         # as the issue states it (shown as is)
      measure: {file: reports/mc_study.md, section: "## typ",
                row: {cell: "{cell}", netlist: extracted}, column: "lowest VDDL"}
      limit: {op: "<=", value: 0.80}              # or {op: "<=", scale: 0.9, ref: <a measure like above>}
      command: make study                         # how the measuring file is written

`measure` reads one cell of a Markdown table: in `file` (below the heading `section` when given, up to the
next heading of the same level), the first table whose header has every column named in `row` and
`column`, the first line whose cells equal `row`; the number is the first number in the cell ("1.01 V"
-> 1.01; "620 ± 24.9" -> 620). `measure: {json: FILE, path: [key, ...]}` reads a JSON value instead.
`measure: {file: FILE, pattern: REGEX}` reads a sentence: the value is the ratio of the regex's first two
groups (e.g. synth wall time / DRC run time). `measure: {signoff: "{cell}"}` is "pass" when reports/signoff.md gives the cell 0 DRC markers, LVS match,
template ok (when the column exists), no truth-table failure and no kit XOR `EQUAL` (when that column exists),
else "fail" (compare with `limit: {op: "==", value: pass}`). An entry without `measure` is "not measured" (a figure whose report
does not exist yet); `report: FILE` then names the file that will hold it.

A figure is met only when its value was measured and meets `limit` (`op` one of <=, <, >=, >, ==, abs<=). Every
other entry is a row of reports/open_figures.md: what, target, measured ("not built" when cells/<cell>.cir
does not exist, "not measured" when the report or its row is missing), where measured (file + command),
issue. Nothing is waived: removing an entry is the only way to drop a figure, and that is a change to the
promise, made in its issue.
"""
from __future__ import annotations

import argparse
import json
import operator
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import yaml

from tide_step.errors import UserError
from tide_step.signoff import row_signed_off

ROOT = Path(__file__).resolve().parents[1]
OPS = {"<=": operator.le, "<": operator.lt, ">=": operator.ge, ">": operator.gt, "==": operator.eq,
       "abs<=": lambda v, b: abs(v) <= b}   # a current either way: its magnitude
_NUM = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


@dataclass
class Row:
    issue: int | str
    what: str
    target: str
    measured: str
    where: str
    met: bool


def _subst(v, cell: str | None):
    if cell is None:
        return v
    if isinstance(v, str):
        return v.replace("{cell}", cell)
    if isinstance(v, dict):
        return {k: _subst(x, cell) for k, x in v.items()}
    if isinstance(v, list):
        return [_subst(x, cell) for x in v]
    return v


def md_tables(text: str, section: str | None) -> list[list[dict[str, str]]]:
    """The Markdown tables of `text` (below the heading `section` if given) as lists of {column: cell}."""
    lines = text.splitlines()
    if section:
        level = len(section) - len(section.lstrip("#"))
        try:
            start = next(i for i, ln in enumerate(lines) if ln.strip() == section.strip())
        except StopIteration:
            return []
        end = next((i for i in range(start + 1, len(lines))
                    if lines[i].startswith("#") and len(lines[i]) - len(lines[i].lstrip("#")) <= level), len(lines))
        lines = lines[start + 1:end]
    tables, cols, cur = [], None, None
    for ln in lines + [""]:
        if not ln.startswith("|"):
            if cur is not None:
                tables.append(cur)
            cols, cur = None, None
            continue
        cells = [c.strip() for c in ln.strip().strip("|").split("|")]
        if cols is None:
            cols, cur = cells, []
        elif set("".join(cells)) <= set("-: "):
            continue
        else:
            cur.append(dict(zip(cols, cells)))
    return tables


def _number(text: str) -> float | None:
    m = _NUM.search(text.replace("−", "-"))
    return float(m.group(0)) if m else None


def measure(spec: dict | None, root: Path) -> tuple[object | None, str, str]:
    """(value, shown text, file) of one measurement; value None when not measured (text says why)."""
    if not spec:
        return None, "not measured", "-"
    if "signoff" in spec:
        f = root / "reports/signoff.md"
        if not f.is_file():
            return None, "not measured (reports/signoff.md not written)", "reports/signoff.md"
        cell = spec["signoff"]
        for t in md_tables(f.read_text(), None):
            for r in t:
                if r.get("cell") == cell:
                    drc = next((v for k, v in r.items() if k.lower().startswith("drc")), "")
                    ok = row_signed_off(r)
                    text = f"DRC {drc}, LVS {r.get('LVS')}" + (f", template {r['template']}" if "template" in r else "")
                    return ("pass" if ok else "fail"), text, "reports/signoff.md"
        return None, f"not measured ({cell} not in reports/signoff.md)", "reports/signoff.md"
    if "pattern" in spec:   # a sentence: the ratio of the first two numbers the pattern captures
        f = spec["file"]
        p = root / f
        if not p.is_file():
            return None, f"not measured ({f} not written)", f
        m = re.search(spec["pattern"], p.read_text())
        if not m:
            return None, f"not measured (no sentence matching {spec['pattern']!r} in {f})", f
        a, b = float(m.group(1)), float(m.group(2))
        return a / b, f"{a:g} / {b:g} = {a / b:.2f}", f
    if "json" in spec:
        f = spec["json"]
        p = root / f
        if not p.is_file():
            return None, f"not measured ({f} not written)", f
        v = json.loads(p.read_text())
        for k in spec.get("path", []):
            if not isinstance(v, (dict, list)) or (isinstance(v, dict) and k not in v):
                return None, f"not measured ({'/'.join(map(str, spec['path']))} not in {f})", f
            v = v[k]
        return v, str(v), f
    f = spec["file"]
    p = root / f
    if not p.is_file():
        return None, f"not measured ({f} not written)", f
    want, col = spec.get("row", {}), spec["column"]
    for t in md_tables(p.read_text(), spec.get("section")):
        if not t or col not in t[0] or any(k not in t[0] for k in want):
            continue
        for r in t:
            if all(r.get(k) == v for k, v in want.items()):
                return _number(r[col]), r[col], f
    where = ", ".join(f"{k}={v}" for k, v in want.items())
    return None, f"not measured (no row {where}{' under ' + spec['section'] if spec.get('section') else ''} in {f})", f


def evaluate(entry: dict, cell: str | None, root: Path) -> Row:
    e = _subst(entry, cell)
    for k in ("issue", "what", "target"):
        if k not in e:
            raise UserError(f"reports/targets.yaml: entry {entry.get('what', '?')!r} has no '{k}'")
    cmd = e.get("command", "")
    v, text, f = measure(e.get("measure"), root)
    f = e.get("report", f) if f == "-" else f
    where = f"{f}" + (f" (`{cmd}`)" if cmd else "")
    if cell is not None and not (root / "cells" / f"{cell}.cir").is_file():
        return Row(e["issue"], e["what"], e["target"], "not built", where, False)
    lim = e.get("limit")
    if v is None or not lim:
        return Row(e["issue"], e["what"], e["target"], text, where, False)
    op = lim.get("op", "<=")
    if op not in OPS:
        raise UserError(f"reports/targets.yaml: {e['what']}: limit op {op!r} (one of {', '.join(OPS)})")
    if "ref" in lim:
        rv, rtext, rf = measure(lim["ref"], root)
        if rv is None:
            return Row(e["issue"], e["what"], e["target"], f"{text}; reference {rtext}", where, False)
        bound = float(lim.get("scale", 1.0)) * float(rv)
        text = f"{text} (reference {rtext} in {rf}: limit {bound:.4g})"
    else:
        bound = lim["value"]
    try:
        ok = OPS[op](v, bound) if isinstance(bound, str) else OPS[op](float(v), float(bound))
    except (TypeError, ValueError):
        ok = False
    return Row(e["issue"], e["what"], e["target"], text, where, bool(ok))


def load_targets(path: Path) -> list[dict]:
    try:
        data = yaml.safe_load(Path(path).read_text())
    except FileNotFoundError:
        raise UserError(f"{path}: no targets file") from None
    except yaml.YAMLError as e:
        raise UserError(f"{path}: not valid YAML: {str(e).splitlines()[0]}") from None
    if not isinstance(data, list) or not all(isinstance(d, dict) for d in data):
        raise UserError(f"{path}: must be a YAML list of entries (see tide_step/figures.py)")
    return data


def rows(targets: list[dict], root: Path = ROOT) -> list[Row]:
    out = []
    for e in targets:
        for cell in e.get("cells") or [None]:
            out.append(evaluate(e, cell, root))
    return out


def _esc(s) -> str:
    return str(s).replace("|", "\\|").replace("\n", " ")


def render(rs: list[Row], targets_path: str) -> str:
    open_ = [r for r in rs if not r.met]
    L = ["# Figures not yet met", "",
         f"Written by `python -m tide_step.figures` (`make figures`) from {targets_path} and the measured reports; "
         f"{len(rs)} promised figures, {len(rs) - len(open_)} met, {len(open_)} open. `make release` refuses while "
         "this list has a row. 'not built': the cell does not exist yet; 'not measured': the report or its row "
         "does not exist yet.", ""]
    if not open_:
        L += ["None: every figure in the targets file is met.", ""]
        return "\n".join(L)
    L += ["| issue | what | target | measured | where measured |", "|---|---|---|---|---|"]
    L += [f"| #{r.issue} | {_esc(r.what)} | {_esc(r.target)} | {_esc(r.measured)} | {_esc(r.where)} |" for r in open_]
    return "\n".join(L) + "\n"


def main(argv: list[str] | None = None) -> int:
    from tide_step.cli import _Parser
    ap = _Parser(prog="python -m tide_step.figures", description="Write the list of figures not yet met.")
    ap.add_argument("--targets", type=Path, default=Path("reports/targets.yaml"))
    ap.add_argument("-o", "--output", type=Path, default=Path("reports/open_figures.md"))
    ap.add_argument("--root", type=Path, default=Path("."), help="repository root the measure files are read from")
    ap.add_argument("--check", action="store_true", help="exit 1 while the list has a row (release gate)")
    a = ap.parse_args(argv)
    rs = rows(load_targets(a.targets), a.root)
    text = render(rs, str(a.targets))
    tmp = a.output.with_suffix(a.output.suffix + ".tmp")
    a.output.parent.mkdir(parents=True, exist_ok=True)
    tmp.write_text(text)
    tmp.replace(a.output)
    n = sum(not r.met for r in rs)
    print(f"figures: {n} of {len(rs)} promised figures not yet met -> {a.output}")
    if a.check and n:
        print(f"figures: release refused: {n} figures not yet met (see {a.output})", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    from tide_step.cli import guard
    sys.exit(guard(main))
