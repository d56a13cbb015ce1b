"""Two Liberty files of the same cells compared value by value, per table kind: how far a
change of the characterizer moved what it writes.

    python -m olkeep.views.libdiff OLD.lib NEW.lib [--md]

A value counts as moved when it differs by more than 0.5 % and more than 1 ps (times in ns;
other kinds by the relative bound alone).
"""
import argparse
import sys
from pathlib import Path

from . import libparse

REL, ABS_NS = 0.005, 0.001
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
        unit = " ps" if kind in TIMES else ""
        mx = f"{s['max_abs'] * 1e3:.3g}{unit}" if kind in TIMES else f"{s['max_abs']:.3g}"
        L.append(f"| {kind} | {s['n']} | {s['moved']} | {mx} | {s['max_rel'] * 100:.2f} % | "
                 f"{s['where'].replace('|', '/')} |")
    if odd:
        L += ["", "Only in one file: " + "; ".join(odd[:20]) + (" ..." if len(odd) > 20 else "")]
    return "\n".join(L)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("old")
    ap.add_argument("new")
    a = ap.parse_args(argv)
    print(markdown(*compare(a.old, a.new)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
