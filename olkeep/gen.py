"""One cell from its lab inputs to GDS: cdl -> sizing -> place -> route -> draw."""
import argparse
import time
from pathlib import Path

from . import draw, place, route, template
from .cdl import parse_cdl
from .sizing import apply_sizing

BUILD = Path(__file__).resolve().parent.parent / "build"


PATTERNS = 6      # placements (distinct gate patterns) tried per model at its proven width
FULL_ROUTES = 2   # of those, how many the full router may try (each costs seconds)


def place_and_route(cell, route_timeout, ladder=place.LADDER):
    """Placement models richest first (place.LADDER). In each, placements at the model's
    proven-minimum width are tried in the placer's order: a quick poly test first, then the
    full router. The first that routes is the cell's; its model is recorded with the width
    it proves. Every verdict rests on z3 / CP-SAT work counts, never on the clock."""
    failed, failed_s, err = [], 0.0, None
    for model in ladder:
        routed = 0
        for p in place.placements(cell, model, PATTERNS):
            t = time.time()
            if not route.poly_feasible(p, cell.pins):
                failed.append((model, p.sites, "poly"))
                failed_s += time.time() - t
                continue
            try:
                r = route.route(p, cell.pins, timeout_s=route_timeout)
            except route.RouteError as e:
                err, failed_s = e, failed_s + time.time() - t
                failed.append((model, p.sites, str(e)[:120]))
                routed += 1
                if routed >= FULL_ROUTES:
                    break
                continue
            r.stats["failed_tries_s"] = round(failed_s, 2)
            r.stats["failed"] = failed
            return p, r
    raise err or route.RouteError(f"{cell.name}: no placement passed the poly test in any model")


METAL1_ONLY_LABS = ("lab1", "lab2")   # never built with Metal2 (issue 12): no v1 fallback
V1_WIDEN = (0, 1, 2)


def v1_place_and_route(cell, route_timeout):
    """Generator v1 (slot grid, Metal1 + Metal2; olkeep/v1): its proven-minimum placement,
    widened by one or two gate columns only when that does not route, as before issue 12."""
    from .v1 import place as p1, route as r1
    err = None
    for extra in V1_WIDEN:
        p = p1.place(cell, extra=extra)
        try:
            tries = r1.TRIES if extra == 0 else r1.TRIES[:1]
            r = r1.route(p, cell.pins, timeout_s=route_timeout, tries=tries)
        except route.RouteError as e:
            err = e
            continue
        p.model, p.min_sites = "v1", template.width_sites(2 * (p.G - extra) + 1)
        return p, r
    raise err


def generate(cdl_path, sizing_path, out_dir=BUILD / "cells", route_timeout=route.WALL_SAFETY_S):
    """Returns (cell, placement, routing, gds path). Raises PlaceError / RouteError naming
    the device or net it could not handle; no GDS is written then. Cells of labs outside
    METAL1_ONLY_LABS that v2 cannot route are built by v1 (with Metal2)."""
    cell = parse_cdl(cdl_path)
    apply_sizing(cell, sizing_path)
    out = Path(out_dir) / f"{cell.name}.gds"
    try:
        p, r = place_and_route(cell, route_timeout)
    except route.RouteError as e:
        if Path(cdl_path).resolve().parent.name in METAL1_ONLY_LABS:
            raise
        from .v1 import draw as d1
        p, r = v1_place_and_route(cell, route_timeout)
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
