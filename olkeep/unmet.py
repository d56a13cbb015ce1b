"""The one list of figures not yet met (UNMET.md), and its two-way check.

Every figure the project aims at either passes its test or has a row in UNMET.md; nothing
else may be skipped or marked expected-to-fail. A row's `id` names the measure that decides
it, so the check runs both ways:

- every figure a measure finds unmet has a row (a cell that does not build, a reference
  wider than its proven optimum, a report line marked **NOT met**, a reference graded below
  full marks, a built reference with a signal pin no block router reaches on track, Metal2 in
  a lab 1/2 cell, or more than 20 % of its Metal2 tracks blocked: olkeep/access.py);
- every row is still unmet when measured (a row whose figure is met fails the check until
  the row is removed; a row no measure knows fails too).

    python -m olkeep.unmet            print the list (what .ci/run shows first)
    python -m olkeep.unmet --check    measure and compare, exit 1 on a difference
"""
import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
UNMET = ROOT / "UNMET.md"
REPORTS = ROOT / "reports"
COLUMNS = ("id", "figure", "aim", "measured", "command", "cause")
NOT_MET = "**NOT met**"


def rows(path=UNMET):
    """[{column: text}] of the table in UNMET.md (none when the file holds no table rows)."""
    out = []
    for line in Path(path).read_text().splitlines():
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if not line.startswith("|") or len(cells) != len(COLUMNS) or cells[0] in ("id", "") \
                or set(cells[0]) <= set("-"):
            continue
        out.append(dict(zip(COLUMNS, cells)))
    return out


# ---------------------------------------------------------------- measures
def _builds():
    from .build import build_lab
    from .lab import all_labs
    return {name: r for lab in all_labs() for name, r in build_lab(lab).items()}


# issue 12's width aims (sites) for single cells, and for lab 1's twelve cells together
SITE_AIMS = {"olk_tgms_dff": 14, "olk_lp16_dff": 14, "olk_ppi18_dff": 16, "olk_crsa_dff": 18,
             "olk_dr_xor2": 16, "olk_dr_mux2": 16}
LAB1_SUM_AIM = 84


def measure_cells(built=None):
    """{id: (met, value)}: every reference cell builds, at its proven optimum width, within
    its width aim; lab 1's sum (Metal2 in lab 1 and 2 cells: measure_access)."""
    if built is None:
        from .build import build_lab
        from .lab import all_labs
        by_lab = {lab: build_lab(lab) for lab in all_labs()}
    else:
        by_lab = {"?": built}
    got = {}
    for lab, cells in by_lab.items():
        for name, r in cells.items():
            ok = "error" not in r
            got[f"build {name}"] = (ok, "builds" if ok else r["error"][:120])
            if not ok:
                continue
            opt = r.get("min_sites", r["sites"])
            got[f"width {name}"] = (r["sites"] <= opt, f"{r['sites']} sites (optimum {opt})")
            if name in SITE_AIMS:
                got[f"sites {name}"] = (r["sites"] <= SITE_AIMS[name], f"{r['sites']} sites")
    lab1 = by_lab.get("lab1", {})
    if lab1 and all("error" not in r for r in lab1.values()):
        total = sum(r["sites"] for r in lab1.values())
        got["sites lab1"] = (total <= LAB1_SUM_AIM, f"{total} sites")
    return got


def measure_reports(reports=REPORTS):
    """{id: (met, value)} for every report line that states a target and says NOT met.
    The id is `report <file>: <the target's words in parentheses>`; a met target has no line."""
    got = {}
    for f in sorted(Path(reports).glob("*.md")):
        for line in f.read_text().splitlines():
            if NOT_MET in line:
                m = re.search(r"\(([^)]*)\)", line)
                key = m.group(1) if m else line[:80]
                got[f"report {f.name}: {key}"] = (False, line.strip()[:160])
    return got


def measure_grades(report=REPORTS / "grades.md"):
    """{id: (met, value)}: every built reference graded at full marks (reports/grades.md)."""
    got = {}
    if not Path(report).exists():
        return got
    for line in Path(report).read_text().splitlines():
        m = re.match(r"\|\s*(lab\d+)\s*\|\s*(\w+)\s*\|\s*([\d.]+) / ([\d.]+)\s*\|", line)
        if m:
            got[f"grade {m.group(2)}"] = (float(m.group(3)) >= float(m.group(4)),
                                          f"{m.group(3)} / {m.group(4)}")
    return got


def measure_access(cells=None):
    """{id: (met, value)} of block-router access (issue 12, olkeep/access.py) on every built
    reference: `access <cell>` every signal pin has an on-track Via1 point; `metal2 <cell>` no
    Metal2 in a lab 1 or lab 2 cell; `blockage <cell>` at most 20 % of its Metal2 tracks blocked."""
    from . import access
    cells = cells if cells is not None else access.reference_cells()
    got = {}
    for lab, cs in cells.items():
        for name, a in cs.items():
            if isinstance(a, str):      # not built: its `build` row says so
                continue
            none = a.unreachable
            got[f"access {name}"] = (not none, f"{len(none)} of {len(a.pins)} signal pins without an "
                                                f"on-track point ({', '.join(none) or '-'})")
            if lab in ("lab1", "lab2"):
                got[f"metal2 {name}"] = (a.metal2_area == 0, f"Metal2 on {100 * a.metal2_area:.1f} % of the area")
            got[f"blockage {name}"] = (a.blockage <= access.BLOCKAGE_AIM,
                                       f"{a.blocked}/{a.tracks} tracks ({100 * a.blockage:.0f} %)")
    return got


MEASURES = {"build": measure_cells, "width": measure_cells, "sites": measure_cells,
            "report": measure_reports,
            "grade": measure_grades, "access": measure_access, "metal2": measure_access,
            "blockage": measure_access}


def measure_all():
    got = {}
    for fn in dict.fromkeys(MEASURES.values()):
        got.update(fn())
    return got


def compare(listed, measured):
    """(missing, stale): unmet figures without a row; rows met now or known to no measure."""
    ids = {r["id"] for r in listed}
    missing = sorted(i for i, (ok, _) in measured.items() if not ok and i not in ids)
    stale = sorted(i for i in ids if measured.get(i, (True, None))[0])
    return missing, stale


def print_list(path=UNMET, out=sys.stdout):
    rs = rows(path)
    print(f"UNMET.md: {len(rs) or 'none'} figure(s) not yet met", file=out)
    for r in rs:
        print(f"  - {r['id']}: {r['figure']} (aim {r['aim']}; measured {r['measured']})", file=out)
    return rs


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--check", action="store_true")
    a = ap.parse_args(argv)
    listed = print_list()
    if not a.check:
        return 0
    missing, stale = compare(listed, measure_all())
    for i in missing:
        print(f"missing row (measured unmet): {i}")
    for i in stale:
        print(f"stale row (met now, or no measure knows it): {i}")
    return 1 if missing or stale else 0


if __name__ == "__main__":
    sys.exit(main())
