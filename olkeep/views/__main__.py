"""`python -m olkeep.views <step>`: the views of every reference cell that builds.

    lef [--check]                         lib/olkeep.lef
    verilog                               lib/olkeep.v from lib/olkeep_typ.lib
    liberty [--corner typ ...] [-j 3] [--check]   lib/olkeep_<corner>.lib, wall time per corner
    kit-check [-j 3]                      reports/liberty-vs-kit.md (kit baselines vs kit Liberty)

--force ignores the characterization cache (make bench-char: the wall time per corner).
--reference characterizes at tight tolerances (2 ps step cap, reltol 1e-5) into
build/views/reference/, for `python -m olkeep.views.libdiff` against the committed files.
--check regenerates into build/views/ and compares with the committed file byte for byte.
At most -j ngspice sessions run at once (default 3: the machine is shared).
"""
import argparse
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import pex
from ..lab import load_lab
from . import char, constraints, lef, liberty, verilog
from . import corners as C
from .roles import built_cells
from .targets import lab_target

ROOT = Path(__file__).resolve().parents[2]


def _functions(t, lc):
    if t.kind in ("ff", "latch"):
        return {"Q": "IQ", "Q_N": "IQN"}
    out = {}
    for part in lc.params["function"].split(";"):
        lhs, _, rhs = part.partition("=")
        out[lhs.strip()] = rhs.strip()
    for o in list(out):
        if f"{o}_N" in t.outputs and f"{o}_N" not in out:
            out[f"{o}_N"] = f"!({out[o]})"
    return out


def targets(cells, jobs):
    with ThreadPoolExecutor(jobs) as ex:
        return list(ex.map(lambda c: lab_target(c[0], c[1]), cells))


def characterize(cell, t, corner):
    """Everything the Liberty needs of one cell at one corner."""
    lab, name, gds = cell
    lc = load_lab(lab).cell(name)
    r = char.run(t, corner)
    if t.kind in ("ff", "latch"):
        px = pex.extract_lab_cell(lab, name)
        cons = constraints.flop_constraints(t, lc, px, corner)
        mpw = (char._flop_phase(C.indices()[0][0] * 1e-9),) * 2
    else:
        cons = constraints.domino_constraints(t, corner, lc.params)
        mpw = None
    area = lef.CellGeometry(gds, name).width_um() * 3.78
    return dict(target=t, char=r, constraints=cons, area=area, function=_functions(t, lc), mpw=mpw)


PROBLEMS = []


def _cost(t):
    """A cell's relative characterization cost: its table runs x its extracted netlist's size,
    doubled for flip-flops and latches (their setup/hold search on the flop bench)."""
    return len(char.arcs(t)) * Path(t.netlist).stat().st_size * (2 if t.kind in ("ff", "latch") else 1)


def _safe(fn, cell, t, corner):
    """A cell whose characterization fails is left out of the Liberty and reported."""
    try:
        got = fn(cell, t, corner)
        for aid, a in got["char"]["arcs"].items():
            if liberty.passing_rectangle(a["points"]) == (0, 0):
                raise RuntimeError(f"{aid} fails at the smallest slew and load: {a['points'][0][3][:2]}")
        return got
    except Exception as e:
        PROBLEMS.append(f"{corner.name} {cell[1]}: left out of the Liberty: {type(e).__name__}: {str(e)[:300]}")
        print(PROBLEMS[-1], flush=True)
        return None


def liberty_corners(names, jobs=3, out_dir=None):
    cells = built_cells(jobs=jobs)
    t0 = time.time()
    tg = targets(cells, jobs)
    print(f"[stage] extraction of {len(cells)} cells: {time.time() - t0:.1f} s", flush=True)
    paths, runs, walls = [], {}, {}
    for cn in names:
        corner = C.corner(cn)
        t0 = time.time()
        with ThreadPoolExecutor(jobs) as ex:
            # the costliest cells first, so no long session starts last and runs alone
            order = sorted(range(len(cells)), key=lambda k: -_cost(tg[k]))
            futs = {k: ex.submit(_safe, characterize, cells[k], tg[k], corner) for k in order}
            got = [futs[k].result() for k in range(len(cells))]
        got = [g for g in got if g is not None]
        runs[cn] = got
        walls[cn] = time.time() - t0
        path = liberty.write(got, corner, (Path(out_dir) / liberty.lib_path(cn).name) if out_dir else None)
        if out_dir is None:
            char.save_cache(cn, [g["target"].name for g in got])
        paths.append(path)
        (ROOT / "build" / "views").mkdir(parents=True, exist_ok=True)
        (ROOT / "build" / "views" / f"problems_{cn}.txt").write_text(
            "\n".join(sorted(p for p in PROBLEMS + constraints.PROBLEMS if p.startswith(cn + " "))) + "\n")
        print(f"[stage] characterization {cn} ({corner.kit_name}): {len(cells)} cells, "
              f"{time.time() - t0:.1f} s wall, {jobs} sessions -> {path}", flush=True)
    if set(names) != {c.name for c in C.corners()}:
        # the report covers every corner: a run of some corners would drop the others' rows
        print("reports/characterization.md left as it is (not every corner was run)")
    elif out_dir is None or char.FORCE:
        from . import charreport
        probs = [p for p in PROBLEMS + constraints.PROBLEMS]
        print(charreport.write(runs, walls, jobs, char.FORCE, probs))
    return paths


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("step", choices=("lef", "liberty", "verilog", "kit-check"))
    ap.add_argument("--force", action="store_true")
    ap.add_argument("--corner", nargs="*", default=[c.name for c in C.corners()])
    ap.add_argument("-j", "--jobs", type=int, default=3)
    ap.add_argument("--check", action="store_true")
    ap.add_argument("--reference", action="store_true",
                    help="tight tolerances (char.REF_OPTIONS) into build/views/reference/, no cache")
    a = ap.parse_args(argv)
    if a.reference:
        char.reference()
        return 0 if liberty_corners(a.corner, a.jobs, ROOT / "build" / "views" / "reference") else 1
    if a.step == "lef":
        return lef.main(["--check"] if a.check else [])
    if a.step == "verilog":
        print(verilog.write(liberty.lib_path("typ")))
        return 0
    if a.step == "liberty":
        out = ROOT / "build" / "views" if a.check else None
        char.FORCE = constraints.FORCE = a.force
        paths = liberty_corners(a.corner, a.jobs, out)
        if not a.check and "typ" in a.corner:
            print(verilog.write(liberty.lib_path("typ")))
        if a.check:
            bad = [p.name for p in paths if p.read_bytes() != liberty.lib_path(p.stem.split("_")[-1]).read_bytes()]
            print("committed Liberty " + ("equals the regenerated" if not bad else f"DIFFERS: {bad}"))
            return 1 if bad else 0
        return 0
    from . import kitcheck
    print(kitcheck.report(a.jobs))
    return 0


if __name__ == "__main__":
    sys.exit(main())
