"""How the extracted bench's time-step cap (stop / MAXSTEP_DIV) moves its measures.

Builds lab 1's ss/125 C session (every reference cell extracted: the long hold decays are what
the cap governs) at several divisors, runs each once and compares every hold measure with the
finest one. `python -m olkeep.bench.timestep [--div 250 1000 4000 8000]` writes
reports/bench-timestep.md.
"""
import argparse
import time
from pathlib import Path

from . import extracted as ex

ROOT = Path(__file__).resolve().parents[2]


def run(divs, corner="mos_ss", temp=125):
    items = ex.lab_items("lab1", pex=True, schematic=False, kit_cells=False)
    out = {}
    for div in divs:
        old, ex.MAXSTEP_DIV = ex.MAXSTEP_DIV, div
        try:
            d, _ = ex._deck(items, corner, temp, 1.2, "hold")
        finally:
            ex.MAXSTEP_DIV = old
        t = time.time()
        res = d.run(ex.OUT / f"timestep_{corner}_{temp}_{div}.sp", timeout=7200)
        if not res.ok:
            raise RuntimeError(f"session at stop/{div} failed:\n{res.stdout[-2000:]}")
        out[div] = (res.measures, time.time() - t)
    return out


def report(out, path):
    finest = max(out)
    ref = out[finest][0]
    hold = [k for k in ref if k.startswith("hd")]
    lines = ["# Extracted bench: time-step cap vs hold measures", "",
             "Command: `.venv/bin/python -m olkeep.bench.timestep` (lab 1 references, extracted, mos_ss 125 C,"
             " one session per divisor; the cap is stop / divisor).", "",
             f"Hold voltages (`hd*`: dyn at the end of each hold window) against stop/{finest}.", "",
             "| divisor | wall s | worst hold-voltage difference mV | measure |", "|---|---|---|---|"]
    for div in sorted(out):
        m, secs = out[div]
        diff, k = max((abs(m[k] - ref[k]) * 1e3, k) for k in hold)
        lines.append(f"| {div} | {secs:.0f} | {diff:.2f} | {k} |")
    lines += ["", f"The bench uses stop/{ex.MAXSTEP_DIV} (olkeep/bench/extracted.py MAXSTEP_DIV)."]
    Path(path).write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--div", type=int, nargs="+", default=[250, 1000, 4000, 8000])
    a = ap.parse_args(argv)
    report(run(a.div), ROOT / "reports" / "bench-timestep.md")


if __name__ == "__main__":
    main()
