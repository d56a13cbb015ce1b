"""UNMET.md, the one list of unmet figures, checked both ways (issue 11)."""
import subprocess
import sys

import pytest

from olkeep import unmet

ROOT = unmet.ROOT


@pytest.fixture(scope="module")
def measured():
    return unmet.measure_all()


def test_every_unmet_figure_has_a_row(measured):
    missing, _ = unmet.compare(unmet.rows(), measured)
    assert not missing, f"add a row to UNMET.md for: {missing}"


def test_every_row_is_still_unmet(measured):
    _, stale = unmet.compare(unmet.rows(), measured)
    assert not stale, f"met now (or unknown to every measure): remove from UNMET.md: {stale}"


def test_rows_are_complete():
    for r in unmet.rows():
        assert all(r[c] for c in unmet.COLUMNS), r
        assert r["id"].split()[0] in unmet.MEASURES, r["id"]


def test_compare_catches_both_directions():
    listed = [{"id": "width a"}, {"id": "width b"}, {"id": "build nowhere"}]
    got = {"width a": (False, "10"), "width b": (True, "9"), "width c": (False, "12")}
    missing, stale = unmet.compare(listed, got)
    assert missing == ["width c"] and stale == ["build nowhere", "width b"]


def test_release_refuses_while_rows_remain(tmp_path):
    listed = tmp_path / "UNMET.md"
    listed.write_text("| id | figure | aim | measured | command | cause |\n|---|---|---|---|---|---|\n"
                      "| width x | w | 5 | 6 | make | test |\n")
    p = subprocess.run([sys.executable, "-m", "olkeep.release", "0.0.0-test", "--unmet", str(listed)],
                       cwd=ROOT, capture_output=True, text=True)
    assert p.returncode == 1
    assert "refused" in p.stderr and "width x" in p.stderr
    assert "v0.0.0-test" not in subprocess.run(["git", "tag"], cwd=ROOT, capture_output=True, text=True).stdout


def test_ci_prints_the_list():
    text = (ROOT / ".ci" / "run").read_text()
    assert "print_list" in text and text.index("print_list") < text.index("make test")
