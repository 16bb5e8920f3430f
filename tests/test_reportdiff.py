"""reportdiff masks run times and names a report whose figures changed (inputs: tests/cases/reportdiff)."""
from conftest import case_text, case_yaml

from tide_step import reportdiff


def test_masks_times_only():
    lines = case_yaml("reportdiff/masked_lines.yaml")
    a, b, c = (reportdiff.masked(lines[k]) for k in "abc")
    assert a == b
    assert a != c


def test_changed_names_a_modified_report(tmp_path, monkeypatch):
    import subprocess
    root = tmp_path
    (root / "reports").mkdir()
    f = root / "reports" / "x.md"
    f.write_text(case_text("reportdiff/report_committed.md"))
    for cmd in (["git", "init", "-q"], ["git", "add", "."], ["git", "-c", "user.email=t@t", "-c", "user.name=t",
                                                             "commit", "-qm", "x"]):
        subprocess.run(cmd, cwd=root, check=True)
    monkeypatch.setattr(reportdiff, "ROOT", root)
    assert reportdiff.changed(root) == []
    f.write_text(case_text("reportdiff/report_changed.md"))
    assert reportdiff.changed(root) == [("reports/x.md", "| a | 497 |")]
