"""How the extracted bench's time-step caps move its measures.

A session is two decks (olkeep/bench/extracted.py): 'hold' (the long hold decays, cap
stop / MAXSTEP_DIV) and 'edges' (delays, energy, setup, pin charge, cap MAXSTEP_MIN).
- hold: lab 1's ss/125 C hold deck (every reference cell extracted) at several divisors, each
  hold voltage compared with the finest; the same at the bench's divisor without rshunt, and
  the one-deck session (edges and hold together, the bench before the split).
- edges: lab 1's tt 27 C edges deck (kit counterparts included) at several caps, every delay
  compared with the finest cap; and the one-deck session's delays at stop / MAXSTEP_DIV.
`python -m olkeep.bench.timestep [--div 250 1000 4000 8000] [--cap 10 5 1]` writes
reports/bench-timestep.md.
"""
import argparse
import time
from pathlib import Path

from . import deck
from . import extracted as ex

ROOT = Path(__file__).resolve().parents[2]
DELAYS = ("de", "dd", "dp", "ka", "kb")     # measure prefixes that are delays (extracted.py)


def _run(d, name):
    """(measures, seconds) of one deck, or (None, why) when ngspice aborts. Cached beside the
    deck, keyed by its text and every file it includes."""
    import json
    cache = ex.OUT / f"timestep_{name}.json"
    key = ex._session_key([d])
    if cache.exists():
        old = json.loads(cache.read_text())
        if old["key"] == key:
            return old["measures"], old["seconds"]
    t = time.time()
    res = d.run(ex.OUT / f"timestep_{name}.sp", timeout=7200)
    if not res.ok or not res.measures:
        why = [ln for ln in res.stdout.splitlines() if "too small" in ln or "aborted" in ln]
        return None, (why[0] if why else res.stdout[-200:]).strip()
    cache.write_text(json.dumps({"key": key, "measures": res.measures, "seconds": time.time() - t}))
    return res.measures, time.time() - t


def _run_all(decks, jobs=2):
    """{label: _run(deck)} for {label: (deck, name)}, `jobs` ngspice runs side by side."""
    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(jobs) as pool:
        got = pool.map(lambda kv: (kv[0], _run(*kv[1])), decks.items())
    return dict(got)


def _deck(items, corner, temp, part, div=None, cap=None):
    """One deck of the session at divisor div (hold) or cap seconds (edges)."""
    old = ex.MAXSTEP_DIV, ex.MAXSTEP_MIN
    ex.MAXSTEP_DIV, ex.MAXSTEP_MIN = div or ex.MAXSTEP_DIV, cap or ex.MAXSTEP_MIN
    try:
        return ex._deck(items, corner, temp, 1.2, part)[0]
    finally:
        ex.MAXSTEP_DIV, ex.MAXSTEP_MIN = old


def run_hold(divs, corner="mos_ss", temp=125, jobs=2):
    """{divisor: (measures, s)}, 'bare': own divisor without rshunt, 'one': the one-deck session."""
    items = ex.lab_items("lab1", pex=True, schematic=False, kit_cells=False)
    decks = {div: (_deck(items, corner, temp, "hold", div=div), f"hold_{div}") for div in divs}
    bare = _deck(items, corner, temp, "hold")
    bare.rshunt = None
    decks["bare"] = (bare, "hold_bare")
    decks["one"] = (_deck(items, corner, temp, "all"), "hold_one")
    return _run_all(decks, jobs)


def run_edges(caps_ps, corner="mos_tt", temp=27, jobs=2):
    """{cap ps: (measures, s)}, 'one': the one-deck session (cap stop / MAXSTEP_DIV)."""
    items = ex.lab_items("lab1", pex=True, schematic=False, kit_cells=True)
    decks = {c: (_deck(items, corner, temp, "edges", cap=c * 1e-12), f"edges_{c:g}") for c in caps_ps}
    decks["one"] = (_deck(items, corner, temp, "all"), "edges_one")
    return _run_all(decks, jobs)


def _worst(m, ref, keys, scale):
    return max((abs(m[k] - ref[k]) * scale, k) for k in keys if k in m and k in ref)


def report(hold, edges, path):
    lines = ["# Extracted bench: time-step caps", "",
             "Command: `.venv/bin/python -m olkeep.bench.timestep` (lab 1 references, extracted). A session "
             "is two ngspice decks (olkeep/bench/extracted.py): `hold` (the hold decays, cap stop / "
             "MAXSTEP_DIV) and `edges` (delays, energy, setup, pin charge, cap MAXSTEP_MIN).", ""]
    divs = sorted(k for k in hold if isinstance(k, int))
    ref = hold[divs[-1]][0]
    hk = [k for k in ref if k.startswith("hd")]
    lines += [f"## Hold deck, mos_ss 125 C: hold voltages (`hd*`, dyn at the end of each window) against stop/{divs[-1]}", "",
              "| divisor | wall s | worst hold-voltage difference mV | measure |", "|---|---|---|---|"]
    for div in divs:
        m, secs = hold[div]
        diff, k = _worst(m, ref, hk, 1e3)
        lines.append(f"| {div} | {secs:.0f} | {diff:.2f} | {k} |")
    own = hold[ex.MAXSTEP_DIV][0]
    diff, k = _worst(own, hold["bare"][0], hk, 1e3)
    one, k1 = _worst(own, hold["one"][0], hk, 1e3)
    lines += ["", f"The bench uses stop/{ex.MAXSTEP_DIV} (MAXSTEP_DIV).",
              "", f"Every deck ties each node to ground through rshunt = {deck.RSHUNT:g} ohm (olkeep/bench/deck.py), so "
              "a damaged copy's floating node cannot abort a session: at stop/"
              f"{ex.MAXSTEP_DIV}, with vs without it, the worst hold-voltage difference is {diff:.3f} mV ({k}).",
              "", f"Hold deck vs the one-deck session (edges and hold together, stop/{ex.MAXSTEP_DIV}): worst "
              f"hold-voltage difference {one:.3f} mV ({k1}); wall {hold[ex.MAXSTEP_DIV][1]:.0f} s vs "
              f"{hold['one'][1]:.0f} s."]
    caps = sorted(k for k in edges if not isinstance(k, str))
    done = [c for c in caps if edges[c][0] is not None]
    ref = edges[done[0]][0]
    dk = [k for k in ref if k.startswith(DELAYS)]
    lines += ["", f"## Edges deck, mos_tt 27 C (kit counterparts included): {len(dk)} delays against a "
              f"{done[0]:g} ps cap", "",
              "| cap | wall s | worst delay difference ps | measure |", "|---|---|---|---|"]
    for c in caps:
        m, secs = edges[c]
        if m is None:       # ngspice gave up at this cap: said, not hidden
            lines.append(f"| {c:g} ps | - | aborted: {secs} | - |")
            continue
        diff, k = _worst(m, ref, dk, 1e12)
        lines.append(f"| {c:g} ps | {secs:.0f} | {diff:.2f} | {k} |")
    diff, k = _worst(edges["one"][0], ref, dk, 1e12)
    lines.append(f"| one deck, stop/{ex.MAXSTEP_DIV} | {edges['one'][1]:.0f} | {diff:.2f} | {k} |")
    lines += ["", f"The bench's edges deck uses {ex.MAXSTEP_MIN * 1e12:g} ps (MAXSTEP_MIN)."]
    Path(path).write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--div", type=int, nargs="+", default=[250, 1000, 4000, 8000])
    ap.add_argument("--cap", type=float, nargs="+", default=[10, 5, 1], help="edges caps, ps")
    a = ap.parse_args(argv)
    report(run_hold(a.div), run_edges(a.cap), ROOT / "reports" / "bench-timestep.md")


if __name__ == "__main__":
    main()
