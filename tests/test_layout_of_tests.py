"""Where the tests' inputs live. The specification requires test inputs that the project writes itself in
tests/cases/ and files taken from elsewhere in tests/fixtures/: a test module that holds an input document inline
(a string of more than MAX_LINES lines that reads as a netlist, deck, Liberty, LEF, Verilog, UPF, script, YAML or
report) fails here, and every fixture names its origin in tests/fixtures/README.md.

Planted modules (tests/cases/layout_of_tests): each too_long_*.py holds one document just past the limit and must
be flagged once; inside_limits.py holds documents just inside it, docstrings and prose, and must pass."""
import ast
import re
from pathlib import Path

import pytest
import yaml

from conftest import CASES, FIXTURES, TESTS, case

MAX_LINES = 2   # an inline string of this many lines may still be a test's literal; one more is a document

# a line that only an input document has (checked case-insensitively, leading blanks ignored)
MARKERS = re.compile(
    r"^\s*(?:"
    r"\.(?:subckt|ends|tran|op|dc|control|endc|include|lib|param|meas|end)\b"   # SPICE / CDL cards
    r"|\*|[mxrcvl]\w*\s+\S+\s+\S+.*(?:sg13_|pwl\(|\d[fpnum]\b)"                 # a comment or title, a card
    r"|(?:macro|pin|layer|rect|site|obs|version|end)\b"                           # LEF
    r"|(?:library|cell|pin|timing|internal_power|leakage_power)\s*\("             # Liberty
    r"|(?:module|endmodule|`timescale|input|output|wire|reg|initial)\b"           # Verilog
    r"|(?:read_\w+|write_\w+|link_design|create_\w+|set_\w+|use_\w+|report_\w+|foreach|puts|source)\b"  # Tcl, UPF
    r"|#+ |\|.*\|"                                                                 # Markdown report
    r"|(?:- )?[a-z_][\w.-]*:(?:\s|$)"                                              # YAML key: value
    r")", re.I)


def _docstrings(tree: ast.AST) -> set[int]:
    out = set()
    for node in ast.walk(tree):
        if isinstance(node, (ast.Module, ast.FunctionDef, ast.AsyncFunctionDef, ast.ClassDef)) and node.body:
            first = node.body[0]
            if isinstance(first, ast.Expr) and isinstance(first.value, ast.Constant) \
                    and isinstance(first.value.value, str):
                out.add(id(first.value))
    return out


def _strings(tree: ast.AST):
    """(line, text) of every string literal outside docstrings; an f-string as one text with {} for its fields."""
    skip = _docstrings(tree)
    for node in ast.walk(tree):
        if isinstance(node, ast.JoinedStr):
            for v in node.values:
                skip.add(id(v))
            yield node.lineno, "".join(v.value if isinstance(v, ast.Constant) else "{}" for v in node.values)
    for node in ast.walk(tree):
        if isinstance(node, ast.Constant) and id(node) not in skip:
            if isinstance(node.value, str):
                yield node.lineno, node.value
            elif isinstance(node.value, bytes):
                yield node.lineno, node.value.decode("latin-1")


def inline_documents(source: str, name: str = "<module>") -> list[str]:
    """Every string of `source` longer than MAX_LINES lines with a line that reads as an input document."""
    found = []
    for line, text in _strings(ast.parse(source, name)):
        lines = text.splitlines()
        if len(lines) > MAX_LINES and any(MARKERS.match(ln) for ln in lines):
            found.append(f"{name}:{line}: {len(lines)}-line input document inline ({lines[0].strip()[:40]!r}...): "
                         f"move it to tests/cases/")
    return found


MODULES = sorted(TESTS.glob("*.py"))


@pytest.mark.parametrize("path", MODULES, ids=lambda p: p.name)
def test_no_input_document_inline(path):
    assert inline_documents(path.read_text(), path.name) == []


PLANTED = sorted(p.name for p in (CASES / "layout_of_tests").glob("too_long_*.py"))


@pytest.mark.parametrize("name", PLANTED)
def test_a_document_just_past_the_limit_is_flagged(name):
    found = inline_documents(case(f"layout_of_tests/{name}").read_text(), name)
    assert len(found) == 1 and f"{MAX_LINES + 1}-line input document" in found[0], found


def test_documents_just_inside_the_limit_docstrings_and_prose_pass():
    text = case("layout_of_tests/inside_limits.py").read_text()
    # the planted module really holds documents of MAX_LINES lines (else it would pass for nothing)
    tree = ast.parse(text)
    docs = [t for _, t in _strings(tree) if len(t.splitlines()) == MAX_LINES
            and all(MARKERS.match(ln) for ln in t.splitlines())]
    assert len(docs) >= 4, docs
    assert inline_documents(text, "inside_limits.py") == []


def test_planted_kinds_cover_every_document_family():
    assert {"too_long_netlist.py", "too_long_fstring_deck.py", "too_long_yaml.py", "too_long_liberty.py",
            "too_long_lef.py", "too_long_verilog.py", "too_long_tcl.py", "too_long_report.py"} <= set(PLANTED)


def test_every_fixture_names_its_origin():
    """Each file under tests/fixtures/ is named in tests/fixtures/README.md (where it came from)."""
    readme = (FIXTURES / "README.md").read_text()
    files = [p.relative_to(FIXTURES).as_posix() for p in FIXTURES.rglob("*")
             if p.is_file() and p != FIXTURES / "README.md"]
    assert files, "tests/fixtures/ holds no file"
    missing = [f for f in files if f"`{f}`" not in readme]
    assert not missing, f"tests/fixtures/README.md does not name {missing}"


def test_every_yaml_case_reads():
    """Every YAML case is valid YAML, but the one planted as unreadable (its name says so)."""
    bad = []
    for p in sorted(CASES.rglob("*.yaml")):
        try:
            yaml.safe_load(p.read_text())
        except yaml.YAMLError:
            bad.append(p.relative_to(CASES).as_posix())
    assert bad == ["figures/targets_unparsable.yaml"], bad


def test_cases_and_fixtures_hold_no_test_module():
    """Planted modules in tests/cases/ are read as text, never collected as tests."""
    assert not [p for p in (*CASES.rglob("test_*.py"), *FIXTURES.rglob("test_*.py"))]
    assert Path(TESTS / "cases").is_dir() and Path(TESTS / "fixtures").is_dir()
