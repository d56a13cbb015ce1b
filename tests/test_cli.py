"""The console entry the venv carries (`olkeep`, made by `make venv`): it runs from any folder
and a bad submission still yields a score sheet with the reason, exit code 0."""
import json
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
ENTRY = Path(sys.executable).parent / "olkeep"


def test_console_entry_grades_from_elsewhere(tmp_path):
    assert ENTRY.is_file(), f"{ENTRY} missing: `make venv` writes it"
    bad = tmp_path / "empty.gds"
    bad.write_bytes(b"")
    out = tmp_path / "sheet"
    r = subprocess.run([str(ENTRY), "grade", "lab1", str(bad), "--out", str(out)], cwd=tmp_path,
                       capture_output=True, text=True, timeout=1800)
    assert r.returncode == 0, r.stderr[-2000:]
    sheets = list(out.rglob("score.json"))
    assert len(sheets) == 1, list(out.rglob("*"))
    j = json.loads(sheets[0].read_text())
    row = j["checks"][0]
    assert row["name"] == "input" and row["pass"] is False and "empty" in row["detail"].lower(), row
    assert "Traceback" not in r.stdout + r.stderr


def test_console_entry_refuses_an_unknown_lab(tmp_path):
    r = subprocess.run([str(ENTRY), "grade", "lab9", str(tmp_path / "x.gds"), "--out", str(tmp_path)],
                       cwd=tmp_path, capture_output=True, text=True, timeout=1800)
    assert r.returncode != 0 and "lab9" in (r.stdout + r.stderr)
