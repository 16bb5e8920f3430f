"""Shared fixtures and the readers of the tests' inputs.

Inputs the project writes itself live in tests/cases/<topic>/, files taken from elsewhere (with their origin)
in tests/fixtures/. A test reads them with case(), case_text(), case_yaml(), fixture() and edited():

- case_text(rel, name=value, ...) fills the @name@ placeholders of a case file (each must be there, and none
  may be left), for inputs that carry paths or numbers of the run;
- edited(rel, text=None) applies an edit recipe (a YAML case, described below) to `text` or to the recipe's own
  `base` file and returns the edited text.

An edit recipe is a YAML mapping: `what` (one line), optionally `base` (a repository-relative file the
edits apply to) and `edits`, a list applied in order, each one of
  {replace: OLD, with: NEW, count: N}        text: OLD must occur exactly N times (default 1; `all`: at least once)
  {drop_lines: REGEX, count: N}              text: the lines matching REGEX (N of them, default: at least one)
  {rule: NAME, value: V | times: F, round: D, was: W}
                                             a rule table's `- name: NAME` / `value:` pair (the one line changed)
  {set: [KEY_OR_INDEX, ...], value: V}       a YAML document: the item at that path set to V
"""
import os
import re
from pathlib import Path

import pytest
import yaml

TESTS = Path(__file__).resolve().parent
ROOT = TESTS.parent
CASES = TESTS / "cases"
FIXTURES = TESTS / "fixtures"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
TIDE_STEP = ROOT / ".venv" / "bin" / "tide-step"


@pytest.fixture(scope="session")
def kit() -> Path:
    if not (KIT / "libs.tech/klayout/tech/drc").is_dir():
        pytest.fail(f"IHP SG13G2 kit not found at {KIT}: the tests need the real kit")
    return KIT


def case(rel: str) -> Path:
    """tests/cases/<rel>: an input the tests write themselves."""
    p = CASES / rel
    if not p.is_file():
        raise FileNotFoundError(f"test case {p} is missing")
    return p


def fixture(rel: str) -> Path:
    """tests/fixtures/<rel>: a file taken from elsewhere (tests/fixtures/README.md names where from)."""
    p = FIXTURES / rel
    if not p.is_file():
        raise FileNotFoundError(f"test fixture {p} is missing")
    return p


def fill(text: str, values: dict, where: str = "text") -> str:
    """Replace each @name@ of `values` in `text`; every name must occur and no @name@ may be left."""
    for k, v in values.items():
        token = f"@{k}@"
        if token not in text:
            raise AssertionError(f"{where}: no placeholder {token}")
        text = text.replace(token, str(v))
    left = re.findall(r"@[a-z_0-9]+@", text)
    if left:
        raise AssertionError(f"{where}: placeholders not filled: {sorted(set(left))}")
    return text


def case_text(rel: str, **values) -> str:
    return fill(case(rel).read_text(), values, rel)


def case_bytes(rel: str) -> bytes:
    return case(rel).read_bytes()


def case_yaml(rel: str, **values):
    """A YAML case; with `values`, its @name@ placeholders filled first (without, they stay for later fills)."""
    return yaml.safe_load(case_text(rel, **values) if values else case(rel).read_text())


def _rule_edit(text: str, e: dict, where: str) -> str:
    pat = re.compile(rf"^- name: {re.escape(e['rule'])}\n  value: (\S+)\n", re.M)
    hits = pat.findall(text)
    if len(hits) != 1:
        raise AssertionError(f"{where}: rule {e['rule']} found {len(hits)} times in the table")
    old = float(hits[0])
    if "was" in e and old != e["was"]:
        raise AssertionError(f"{where}: rule {e['rule']} is {old}, the recipe expects {e['was']}")
    new = e["value"] if "value" in e else old * e["times"]
    if "round" in e:
        new = round(new, e["round"])
    return pat.sub(f"- name: {e['rule']}\n  value: {new}\n", text)


def _set(doc, path: list, value, where: str):
    node = doc
    for k in path[:-1]:
        node = node[k]
    if isinstance(node, dict) and path[-1] not in node or isinstance(node, list) and path[-1] >= len(node):
        raise AssertionError(f"{where}: no item {path} to set")
    node[path[-1]] = value


def apply_edits(text: str, recipe: dict, where: str = "recipe") -> str:
    """The edits of `recipe` (see the module docstring) applied to `text`; an edit that finds nothing to change
    fails."""
    for e in recipe["edits"]:
        if "replace" in e:
            n = text.count(e["replace"])
            if n == 0 or e.get("count", 1) != "all" and n != e.get("count", 1):
                raise AssertionError(f"{where}: {e['replace']!r} occurs {n} times, the recipe expects "
                                     f"{e.get('count', 1)}")
            text = text.replace(e["replace"], e["with"])
        elif "drop_lines" in e:
            lines = text.splitlines(keepends=True)
            keep = [ln for ln in lines if not re.search(e["drop_lines"], ln)]
            n = len(lines) - len(keep)
            if n == 0 or ("count" in e and n != e["count"]):
                raise AssertionError(f"{where}: {e['drop_lines']!r} matched {n} lines")
            text = "".join(keep)
        elif "rule" in e:
            text = _rule_edit(text, e, where)
        elif "set" in e:
            doc = yaml.safe_load(text)
            _set(doc, e["set"], e["value"], where)
            text = yaml.safe_dump(doc, sort_keys=False)
        else:
            raise AssertionError(f"{where}: unknown edit {e}")
    return text


def edited(rel: str, text: str | None = None) -> str:
    """The recipe tests/cases/<rel> applied to `text`, or to the recipe's `base` file when no text is given."""
    recipe = case_yaml(rel)
    if text is None:
        text = (ROOT / recipe["base"]).read_text()
    return apply_edits(text, recipe, rel)


@pytest.fixture(scope="session")
def lib_build(tmp_path_factory, kit) -> Path:
    """Every cell of cells/*.cir synthesised, extracted and its LEF written once per test run, shared by the xdist
    workers (tests/library.py): the folder with cells/, extract/ and tide_step.lef."""
    import library
    return library.build(tmp_path_factory)
