"""`make release VERSION=x.y.z`: tag a version, with release notes made from the reports.

Refuses (exit 1, naming each row) while UNMET.md holds a row, and when the tree has
uncommitted changes: a release is what a clean checkout of its tag builds.
"""
import argparse
import subprocess
import sys
from pathlib import Path

from .unmet import REPORTS, ROOT, UNMET, print_list

NOTES = ROOT / "build" / "release"


def notes(version):
    """Markdown: every report's title and opening lines (each names its own command)."""
    out = [f"# Olkeep {version}", "", "Figures from the reports of this tree; each report names "
           "the command that regenerates it.", ""]
    for f in sorted(Path(REPORTS).glob("*.md")):
        lines = f.read_text().splitlines()
        title = next((l.lstrip("# ") for l in lines if l.startswith("#")), f.stem)
        body = [l for l in lines[1:] if l.strip()][:3]
        out += [f"## {title} (`reports/{f.name}`)", ""] + body + [""]
    return "\n".join(out)


def _git(*args):
    return subprocess.run(["git", "-C", str(ROOT), *args], capture_output=True, text=True)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("version")
    ap.add_argument("--unmet", default=str(UNMET), help=argparse.SUPPRESS)   # tests
    a = ap.parse_args(argv)
    if print_list(a.unmet, out=sys.stderr):
        print(f"release {a.version} refused: UNMET.md holds the rows above", file=sys.stderr)
        return 1
    if _git("status", "--porcelain", "--untracked-files=no").stdout.strip():
        print(f"release {a.version} refused: uncommitted changes", file=sys.stderr)
        return 1
    NOTES.mkdir(parents=True, exist_ok=True)
    path = NOTES / f"NOTES-{a.version}.md"
    path.write_text(notes(a.version))
    tag = _git("tag", "-a", f"v{a.version}", "-F", str(path))
    if tag.returncode:
        print(f"release {a.version}: git tag failed: {tag.stderr.strip()}", file=sys.stderr)
        return 1
    print(f"tagged v{a.version}; notes in {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
