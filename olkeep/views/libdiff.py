"""Two Liberty files of the same cells compared value by value, per table kind: how far a
change of the characterizer moved what it writes.

    python -m olkeep.views.libdiff OLD.lib NEW.lib
    python -m olkeep.views.libdiff --report      reports/char-accuracy.md

A value counts as moved when it differs by more than 0.5 % and more than 1 ps (times in ns;
other kinds by the relative bound alone).
"""
import argparse
import sys
from pathlib import Path

from . import libparse

REL, ABS_NS = 0.005, 0.001
BEFORE = "4fa6681"     # the last commit of the one-circuit-per-session characterizer
TIMES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_constraint", "fall_constraint")


def _values(g):
    return [x for row in libparse.table(g)[2] for x in row]


def _timing_key(tm):
    return (tm.attr("related_pin"), tm.attr("timing_type"), tm.attr("when"))


def _walk(lib):
    """{(cell, where, kind): [values]} of every table and value the file gives."""
    out = {}
    for cell in lib.all("cell"):
        for lk in cell.all("leakage_power"):
            out[(cell.name, lk.attr("when"), "leakage_power")] = [float(lk.attr("value"))]
        for pin in cell.all("pin"):
            for a in ("capacitance", "rise_capacitance", "fall_capacitance"):
                if pin.attr(a) is not None:
                    out[(cell.name, pin.name, a)] = [float(pin.attr(a))]
            for tm in pin.all("timing"):
                for g in tm.groups:
                    out[(cell.name, (pin.name,) + _timing_key(tm), g.kind)] = _values(g)
            for pw in pin.all("internal_power"):
                for g in pw.groups:
                    out[(cell.name, (pin.name, pw.attr("related_pin"), pw.attr("when")), g.kind)] = _values(g)
    return out


def compare(old_path, new_path):
    """({kind: dict(n, moved, max_rel, max_abs, where)}, [keys only in one file])."""
    a = _walk(libparse.parse(Path(old_path).read_text()))
    b = _walk(libparse.parse(Path(new_path).read_text()))
    stats, odd = {}, sorted(str(k) for k in set(a) ^ set(b))
    for key in sorted(set(a) & set(b), key=str):
        cell, where, kind = key
        va, vb = a[key], b[key]
        if len(va) != len(vb):
            odd.append(f"{key}: {len(va)} vs {len(vb)} values")
            continue
        s = stats.setdefault(kind, dict(n=0, moved=0, max_rel=0.0, max_abs=0.0, where=""))
        for x, y in zip(va, vb):
            d = abs(y - x)
            rel = d / abs(x) if x else (0.0 if not d else float("inf"))
            s["n"] += 1
            if rel > REL and (kind not in TIMES or d > ABS_NS):
                s["moved"] += 1
            if rel > s["max_rel"]:
                s["max_rel"], s["where"] = rel, f"{cell} {where}"
            s["max_abs"] = max(s["max_abs"], d)
    return stats, odd


def markdown(stats, odd):
    L = ["| table kind | values | moved (> 0.5 % and > 1 ps) | max difference | max relative | where |",
         "|---|---|---|---|---|---|"]
    for kind, s in sorted(stats.items()):
        unit = {"leakage_power": " pW"}.get(kind, " pJ" if kind.endswith("_power") else " pF")
        mx = f"{s['max_abs'] * 1e3:.3g} ps" if kind in TIMES else f"{s['max_abs']:.3g}{unit}"
        L.append(f"| {kind} | {s['n']} | {s['moved']} | {mx} | {s['max_rel'] * 100:.2f} % | "
                 f"{s['where'].replace('|', '/')} |")
    if odd:
        L += ["", "Only in one file: " + "; ".join(odd[:20]) + (" ..." if len(odd) > 20 else "")]
    return "\n".join(L)


REPORT_HEAD = """# How far the characterizer's numerics move the typ Liberty

Regenerate: `.venv/bin/python -m olkeep.views liberty --corner typ --reference -j 2` (every cell at
reltol 1e-5, trtol 0.05 and a 2 ps step cap, into build/views/reference/), then
`.venv/bin/python -m olkeep.views.libdiff --report` (this file; olkeep/views/libdiff.py).

Compared: BEFORE = lib/olkeep_typ.lib of commit {commit} (every table point an instance of one
circuit per session, reltol 1e-4, trtol 1, 50 ps step cap; setup/hold on one deck per round);
NOW = lib/olkeep_typ.lib (each point its own run: reltol 1e-4, trtol 0.05, 50 ps; olkeep/views/runs.py);
REFERENCE = the same runs at reltol 1e-5, 2 ps (the one in this file was measured before the
energy and pin-charge windows got interpolated ends: at its 2 ps step that moves them by at
most 2 ps of current at each end). Same layouts, same extracted netlists, same stimulus and
thresholds. A value is moved when it differs by more than 0.5 % and more than 1 ps
(time tables), by more than 0.5 % for the rest; internal power near zero (a large load's C V^2
subtracted from the supply energy) moves by large fractions of small numbers, so its absolute
difference (pJ) is the one to read. Leakage changed by method, not numerics: BEFORE averaged
the supply current over 0.3 ns windows at the end of the table instance, partly past the
session's stop and in the trapezoidal rule's current ringing after an edge (up to 30 times the
DC value); NOW holds a domino cell's states at DC and integrates a flip-flop's windows on the
simulator's own points.
"""


def report(old, new, ref, path):
    parts = [REPORT_HEAD.format(commit=old[1])]
    for title, a, b in (("NOW vs BEFORE", old[0], new), ("BEFORE vs REFERENCE", ref, old[0]),
                        ("NOW vs REFERENCE", ref, new)):
        if Path(a).exists() and Path(b).exists():
            parts += [f"## {title}", "", markdown(*compare(a, b)), ""]
    Path(path).write_text("\n".join(parts))
    return path


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("old", nargs="?")
    ap.add_argument("new", nargs="?")
    ap.add_argument("--report", action="store_true", help="reports/char-accuracy.md: before / now / reference")
    a = ap.parse_args(argv)
    if a.report:
        import subprocess
        root = Path(__file__).resolve().parents[2]
        old = root / "build" / "views" / f"typ_{BEFORE}.lib"
        old.parent.mkdir(parents=True, exist_ok=True)
        old.write_text(subprocess.run(["git", "show", f"{BEFORE}:lib/olkeep_typ.lib"], cwd=root, check=True,
                                      capture_output=True, text=True).stdout)
        print(report((old, BEFORE), root / "lib" / "olkeep_typ.lib",
                     root / "build" / "views" / "reference" / "olkeep_typ.lib", root / "reports" / "char-accuracy.md"))
        return 0
    print(markdown(*compare(a.old, a.new)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
