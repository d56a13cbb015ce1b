"""One cell from its lab inputs to GDS: cdl -> sizing -> place -> route -> draw."""
import argparse
import time
from pathlib import Path

from . import draw, pins, place, route, route_m2, template
from .cdl import parse_cdl
from .effort import Effort, EffortSpent
from .sizing import apply_sizing

BUILD = Path(__file__).resolve().parent.parent / "build"


PATTERNS = 3      # placements (distinct gate patterns) tried per model at its proven width
# One work budget per cell (olkeep/effort.py units: a CP-SAT deterministic second or 5M z3
# resource units; 1-2.8 CPU s each on the shared 8-core machine, see reports/bench-gen.md).
# CELL_UNITS bounds v2's build of a cell, with the same verdict on any machine, in every lab:
# its Metal2 stage (labs 3-6) needs what a lab 1/2 cell gets (olk_c2mos_latch: 22 units).
# A cell v2 refuses in labs 3-6 goes to v1 with V1_UNITS of its own, as before the Metal2
# stage (olk_dr_mux2 needs 36.6 there), until v1 is retired.
CELL_UNITS = 42.0
V1_UNITS = 37.0
ACCESS_RESERVE = 8.0   # units left below which no further placement is routed for pin access


def place_and_route(cell, route_timeout, ladder=place.LADDER, effort=None, metal2=False):
    """Placement models richest first (place.LADDER). In each, placements at the model's
    proven-minimum width are tried in the placer's order: a quick poly test first, then the
    full router on the first that passes it. A model is refused (and the next one tried) when
    its proof is left UNKNOWN by its budget, when no placement passes the poly test, or when
    the full router refuses that placement. Every verdict rests on solver work counts charged
    to one budget (`effort`), never on the clock."""
    effort = effort or Effort(CELL_UNITS)
    failed, t0 = [], time.time()
    for model in ladder:
        try:
            got = _try_model(cell, model, route_timeout, effort, failed, metal2)
        except (place.ProofUnknown, EffortSpent) as e:
            failed.append((model, None, str(e).split(": ", 1)[-1][:120]))
            got = None
        if got:
            p, r = got
            r.stats.update(failed=failed, failed_tries_s=round(time.time() - t0 - r.seconds, 2),
                           effort=effort.used)
            return p, r
        if effort.left <= 0:
            break
    why = "work budget spent" if effort.left <= 0 else "every model refused"
    raise route.RouteError(f"{cell.name}: no placement model routes ({why}; {effort.used:g} of "
                           f"{effort.total:g} units): {failed}")


def _try_model(cell, model, route_timeout, effort, failed, metal2=False):
    """(placement, routing) in one model, or None after recording why it was refused. Once a
    placement routes, the model's further placements (same proven width) are routed too while
    a pin lacks an access pad and ACCESS_RESERVE units are left; the one whose pins have the
    most access (pins.score) is kept, the first on a tie."""
    best, pats = None, place.placements(cell, model, PATTERNS, effort)
    while best is None or (pins.score(best[1], cell.pins)[0] < 0 and effort.left >= ACCESS_RESERVE):
        try:
            p = next(pats, None)
        except (place.ProofUnknown, EffortSpent):
            if best is None:
                raise
            break
        if p is None:
            break
        # the record lists placements tried before the one built
        record = failed if best is None else []
        if not route.poly_feasible(p, cell.pins, effort=effort):
            record.append((model, p.sites, "poly"))
            continue
        r = _route_stages(p, model, cell.pins, route_timeout, effort, metal2, record)
        if r is None:
            if best is None:
                return None
            continue   # a further placement that does not route: the one found stands
        if best is None or pins.score(r, cell.pins) > pins.score(best[1], cell.pins):
            best = p, r
    return best


def _route_stages(p, model, cell_pins, route_timeout, effort, metal2, failed):
    """A routing of placement p: poly and Metal1 first; with metal2, then with Metal2
    (route_m2). None after recording each stage's refusal."""
    stages = STAGES_M2 if metal2 else ((route.route, route.TRIES),)
    for fn, tries in stages:
        try:
            return fn(p, cell_pins, timeout_s=route_timeout, tries=tries, effort=effort)
        except route.RouteError as e:
            failed.append((model, p.sites, ("metal2: " if fn is not route.route else "") + str(e)[:120]))
    return None


# Where Metal2 is allowed, Metal1 alone is tried first on a shorter leash (one try of
# M1_FIRST units): labs 3-6 cells seldom route without Metal2, and the Metal2 stage needs
# the rest of the cell's budget.
M1_FIRST = ((10, 25_000_000),)
STAGES_M2 = ((route.route, M1_FIRST), (route_m2.route, ((10, 100_000_000), (18, 40_000_000))))
METAL1_ONLY_LABS = ("lab1", "lab2")   # never built with Metal2 (issue 12): no v1 fallback
V1_WIDEN = (0, 1, 2)


def v1_place_and_route(cell, route_timeout, effort=None):
    """Generator v1 (slot grid, Metal1 + Metal2; olkeep/v1): its proven-minimum placement,
    widened by one or two gate columns only when that does not route, as before issue 12."""
    from .v1 import place as p1, route as r1
    effort = effort or Effort(V1_UNITS)
    err = None
    for extra in V1_WIDEN:
        try:
            p = p1.place(cell, extra=extra, effort=effort)
            tries = r1.TRIES if extra == 0 else r1.TRIES[:1]
            r = r1.route(p, cell.pins, timeout_s=route_timeout, tries=tries, effort=effort)
        except (route.RouteError, EffortSpent) as e:
            err = route.RouteError(f"{cell.name} (v1, {extra} extra columns): {e}")
            if effort.left <= 0:
                break
            continue
        p.model, p.min_sites = "v1", template.width_sites(2 * (p.G - extra) + 1)
        r.stats["effort"] = effort.used
        return p, r
    raise err


def generate(cdl_path, sizing_path, out_dir=BUILD / "cells", route_timeout=route.WALL_SAFETY_S):
    """Returns (cell, placement, routing, gds path). Raises PlaceError / RouteError naming
    the device or net it could not handle; no GDS is written then. Cells of labs outside
    METAL1_ONLY_LABS that v2 cannot route are built by v1 (with Metal2)."""
    cell = parse_cdl(cdl_path)
    apply_sizing(cell, sizing_path)
    out = Path(out_dir) / f"{cell.name}.gds"
    metal2 = Path(cdl_path).resolve().parent.name not in METAL1_ONLY_LABS
    v2 = Effort(CELL_UNITS)
    try:
        p, r = place_and_route(cell, route_timeout, effort=v2, metal2=metal2)
    except route.RouteError as e:
        if not metal2:
            raise
        from .v1 import draw as d1
        route_m2.fresh_z3()   # v1's search must not depend on what v2 tried before it
        try:
            p, r = v1_place_and_route(cell, route_timeout, Effort(V1_UNITS))
        except route.RouteError as e1:
            raise route.RouteError(f"v2: {str(e)[:300]} / v1: {e1}") from None
        r.stats["v2_error"] = str(e)[:200]
        return cell, p, r, d1.draw(p, r, cell.pins, out)
    p.min_sites = p.sites - p.extra
    return cell, p, r, draw.draw(p, r, cell.pins, out)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("cdl")
    ap.add_argument("sizing")
    ap.add_argument("--out", default=str(BUILD / "cells"))
    a = ap.parse_args(argv)
    t = time.time()
    cell, p, r, gds = generate(a.cdl, a.sizing, a.out)
    print(f"{cell.name}: {p.sites} sites (model {p.model}, {p.status} in {p.solve_s:.2f}s), "
          f"routed in {r.seconds:.1f}s {r.stats} -> {gds} ({time.time() - t:.1f}s)")


if __name__ == "__main__":
    main()
