"""Build a lab's reference cells (in parallel) into build/cells/, with a cache.

A cell is rebuilt when its CDL, sizing sheet or any module of the generator changed: the key
is a hash of those, written beside the GDS. `python -m olkeep.build lab1 [-j N]` prints the
wall time of each cell and of the stage.
"""
import argparse
import fcntl
import hashlib
import json
import os
import resource
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from . import lab as labmod
from . import template as T
from .gen import BUILD, generate
from .place import WallClockError

CELLS = BUILD / "cells"
GENERATOR = ("cdl.py", "sizing.py", "netlist.py", "effort.py", "place.py", "geom.py", "route.py", "route_m2.py",
             "draw.py", "frame.py", "template.py", "gen.py", "pins.py", "techlef.py", "v1/place.py", "v1/route.py",
             "v1/draw.py")


def _key(cdl, csv):
    h = hashlib.sha256()
    here = Path(__file__).resolve().parent
    for f in [Path(cdl), Path(csv)] + [here / m for m in GENERATOR]:
        h.update(f.read_bytes())
    return h.hexdigest()[:16]


def _one(args):
    """Build one cell unless the cache holds it. Under a per-cell lock: test workers and make
    targets asking for the same cell at once route it once, the others read the cache."""
    name = args[0]
    CELLS.mkdir(parents=True, exist_ok=True)
    with open(CELLS / f".{name}.lock", "w") as lk:
        fcntl.flock(lk, fcntl.LOCK_EX)
        return _build_one(*args)


def _build_one(name, cdl, csv):
    gds, meta = CELLS / f"{name}.gds", CELLS / f"{name}.json"
    key = _key(cdl, csv)
    if meta.exists():
        old = json.loads(meta.read_text())
        # placement and routing are deterministic: a failure is as cacheable as a success
        if old.get("key") == key and ("error" in old or gds.exists()):
            old["cached"] = True
            return old
    t = time.time()
    tmp = CELLS / f".tmp-{os.getpid()}"
    try:
        cell, p, r, out = generate(cdl, csv, tmp)
    except Exception as e:   # reported per cell; a failed cell leaves no GDS behind
        gds.unlink(missing_ok=True)
        out = {"cell": name, "key": key, "error": f"{type(e).__name__}: {e}",
               "wall_s": round(time.time() - t, 2), "cpu_s": _cpu_s()}
        if isinstance(e, WallClockError):
            del out["key"]   # not a verdict on the cell: never cached, tried again next time
        meta.write_text(json.dumps(out, indent=1))
        return out
    os.replace(out, gds)     # atomic: a concurrent reader never sees half a GDS
    out = {"cell": name, "key": key, "gds": str(gds), "sites": p.sites, "G": p.G, "extra": p.extra,
           "min_sites": p.min_sites, "model": p.model,
           "status": p.status, "lower_bound": p.lower_bound, "place_s": p.solve_s,
           "route_s": round(r.seconds, 2), "route": r.stats, "metal2": r.metal2,
           "vias": len(r.vias), "wall_s": round(time.time() - t, 2), "cpu_s": _cpu_s()}
    mtmp = tmp / f"{name}.json"
    mtmp.write_text(json.dumps(out, indent=1))
    os.replace(mtmp, meta)
    return out


def _cpu_s():
    """CPU seconds of this process (one fresh process per cell: the cell's build)."""
    ru = resource.getrusage(resource.RUSAGE_SELF)
    return round(ru.ru_utime + ru.ru_stime, 2)


def build_lab(lab, jobs=None):
    """{cell: info dict}; info has 'error' for a cell that could not be built."""
    lb = labmod.load_lab(lab)
    CELLS.mkdir(parents=True, exist_ok=True)
    todo = [(c.name, str(c.cdl), str(c.sizing)) for c in lb.cells]
    jobs = jobs or os.cpu_count() or 2
    # one fresh process per cell: z3's global context keeps the terms of earlier cells, which
    # would make a cell's routing depend on what its worker built before (so on -j)
    with ProcessPoolExecutor(max_workers=min(jobs, len(todo)), max_tasks_per_child=1) as ex:
        res = list(ex.map(_one, todo))
    return {r["cell"]: r for r in res}


def build_cell(lab, name):
    """One cell of a lab (info dict as build_lab's); the cache and lock make it cheap to ask."""
    lb = lab if isinstance(lab, labmod.Lab) else labmod.load_lab(lab)
    lc = lb.cell(name)
    with ProcessPoolExecutor(max_workers=1, max_tasks_per_child=1) as ex:   # fresh z3, as build_lab
        return ex.submit(_one, (lc.name, str(lc.cdl), str(lc.sizing))).result()


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("labs", nargs="+")
    ap.add_argument("-j", "--jobs", type=int, default=None)
    ap.add_argument("--bench", help="write a table of each cell's work units and CPU time here")
    a = ap.parse_args(argv)
    bad, table = 0, []
    for lab in a.labs:
        t = time.time()
        res = build_lab(lab, a.jobs)
        for name, r in res.items():
            table.append(_bench_row(lab, name, r))
            if "error" in r:
                bad += 1
                print(f"  {name}: FAILED {r['error']}")
            else:
                print(f"  {name}: {r['sites']} sites, route {r['route_s']}s, Metal2 {r['metal2']}"
                      f"{' (cached)' if r.get('cached') else ''}")
        print(f"[stage] build {lab}: {time.time() - t:.1f}s wall")
    if a.bench:
        Path(a.bench).write_text("\n".join(BENCH_HEAD + table) + "\n")
    raise SystemExit(1 if bad else 0)


BENCH_HEAD = [
    "# Generator bench: what each reference cell's build costs", "",
    "Command: `.venv/bin/python -m olkeep.build lab1 lab2 lab3 lab4 lab5 lab6 -j 3 --bench "
    "reports/bench-gen.md` (from the build records under build/cells; `rm -rf build/cells` first "
    "to measure from scratch). Each cell is built in its own process on one core; `CPU s` is that "
    "process's CPU time, `wall s` its wall time on the shared machine. Every solver call is bounded "
    "by the cell's work budget (olkeep/effort.py, olkeep/gen.py CELL_UNITS / V1_UNITS), so a "
    "cell's verdict is the same on any machine; `work units` is the part used by the engine that "
    "built it (v2, or v1 after v2 refused).", "",
    "| lab | cell | built | sites | model | work units | CPU s | wall s |",
    "|---|---|---|---|---|---|---|---|"]


def _bench_row(lab, name, r):
    """One line of the generator bench: what the cell's build cost (from its build record)."""
    if "error" in r:
        return f"| {lab} | {name} | refused: {r['error'][:160].replace('|', '/')} | - | - | - | {r.get('cpu_s')} | {r.get('wall_s')} |"
    return (f"| {lab} | {name} | yes | {r['sites']} | {r['model']} | {r['route'].get('effort')} | "
            f"{r.get('cpu_s')} | {r.get('wall_s')} |")


if __name__ == "__main__":
    main()
