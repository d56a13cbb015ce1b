"""Sizing sweeps of the domino cells (labs 1-2): variants of one cell on the schematic bench.

A variant is the cell's own netlist with each device ROLE resized (roles from the topology:
precharge, foot, data stack, output PMOS/NMOS, keeper). Each sweep puts every variant of a
list into the extracted bench's decks (olkeep/bench/extracted.py) as schematic netlists:
the 'edges' deck at mos_tt 27 C for delays, pin capacitance and energy, the 'hold' deck at
mos_ss 125 C for the keeper lesson. Choosing is done here, fast; the extracted cells confirm.

    .venv/bin/python -m olkeep.bench.size <cell> [--px 2.12 3.18] [--data 0.9 1.2] ...
"""
import argparse
import copy
import itertools
import math
import time
from concurrent.futures import ThreadPoolExecutor

from ..lab import load_cell, load_lab
from ..template import N_W_MAX, P_W_MAX
from . import extracted as ex
from .domino import CLOCKS, classify, parse_function

ROLES = ("pc", "foot", "data", "px", "nx", "keeper")
FINGER_MAX = {"nmos": N_W_MAX, "pmos": P_W_MAX}


def roles(cell, outputs):
    """{device name: role}: the clock gates precharge (PMOS) and foot (NMOS); dyn gates the
    output inverter (px, nx); an output gates the keeper; every other NMOS is the data stack."""
    out = {}
    for d in cell.devices:
        if d.g in CLOCKS:
            out[d.name] = "pc" if d.kind == "pmos" else "foot"
        elif d.g == "dyn":
            out[d.name] = "px" if d.kind == "pmos" else "nx"
        elif d.g in outputs:
            out[d.name] = "keeper"
        elif d.kind == "nmos":
            out[d.name] = "data"
        else:
            raise ValueError(f"{cell.name}: device {d.name} has no domino role")
    return out


def fingers_for(w, kind):
    """Fewest fingers that keep each within the row's Activ height."""
    return max(1, math.ceil(round(w / FINGER_MAX[kind], 6) - 1e-9))


def resize(cell, outputs, sizes, name=None):
    """A copy of cell with every device of a role in `sizes` ({role: total W um}) at that
    width, in the fewest fingers the row allows."""
    c = copy.deepcopy(cell)
    rl = roles(c, outputs)
    for d in c.devices:
        w = sizes.get(rl[d.name])
        if w is not None:
            d.w, d.fingers = round(w, 3), fingers_for(w, d.kind)
    c.name = name or c.name
    return c


def variants(lab, name, grid):
    """[(sizes, Item)] for every point of grid ({role: [W, ...]}) on the schematic netlist."""
    lb = load_lab(lab)
    base = load_cell(lb, name)
    outs = parse_function(lb.cell(name).params["function"], base.pins)
    pins = classify(base, outs)
    keys = list(grid)
    out = []
    for j, vals in enumerate(itertools.product(*(grid[k] for k in keys))):
        sizes = dict(zip(keys, vals))
        cell = resize(base, pins.outputs, sizes, f"{name}_v{j}")
        it = ex.lab_item(lb, name, ex.schematic_netlist(cell))
        it.key, it.cell_obj = f"{name}_v{j}", cell
        out.append((sizes, it))
    return out


def run_part(items, corner, temp, part, tag):
    """Results of one deck ('edges' or 'hold') of the extracted bench, not cached."""
    d, plans = ex._deck(items, corner, temp, 1.2, part)
    res = d.run(ex.OUT / "size" / f"{tag}.sp", timeout=3600)
    if not res.ok:
        raise RuntimeError(f"sizing sweep {tag} failed:\n{res.stdout[-2000:]}")
    return ex._parse(items, plans, res.measures, corner, temp, 1.2, res.seconds)


def run_split(items, corner, temp, part, tag, jobs=3):
    """run_part over `jobs` decks side by side."""
    jobs = max(1, min(jobs, len(items)))
    with ThreadPoolExecutor(jobs) as pool:
        parts = pool.map(lambda k: run_part(items[k::jobs], corner, temp, part, f"{tag}_{k}"), range(jobs))
    got = {r.key: r for p in parts for r in p}
    return [got[it.key] for it in items]


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("cell")
    ap.add_argument("--lab", default="lab1")
    for r in ROLES:
        ap.add_argument(f"--{r}", type=float, nargs="+")
    ap.add_argument("--hold", action="store_true", help="also the ss/125 hold deck")
    ap.add_argument("-j", "--jobs", type=int, default=3)
    a = ap.parse_args(argv)
    grid = {r: getattr(a, r) for r in ROLES if getattr(a, r)}
    vs = variants(a.lab, a.cell, grid)
    t = time.time()
    items = [it for _, it in vs]
    tt = run_split(items, "mos_tt", 27, "edges", f"{a.cell}_tt", a.jobs)
    ss = run_split(items, "mos_ss", 125, "hold", f"{a.cell}_ss", a.jobs) if a.hold else [None] * len(items)
    for (sizes, _), r, h in zip(vs, tt, ss):
        hold = f" hold {h.hold_margin_mV:5.0f} mV (cross {h.hold_cross_ns:7.0f} ns)" if h else ""
        print(" ".join(f"{k}={v:<5g}" for k, v in sizes.items()) +
              f" | clk {r.eval_ps:6.1f} data {r.data_ps:6.1f} cin {r.cin_fF:4.2f} clkC {r.clk_fF:4.2f} "
              f"pre {r.pre_ps:5.1f} E {r.e_sw_fJ:5.1f}{hold} {'' if r.ok else r.failures[:1]}")
    print(f"{len(items)} variants, {time.time() - t:.0f} s")


if __name__ == "__main__":
    main()
