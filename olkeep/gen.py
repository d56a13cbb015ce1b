"""One cell from its lab inputs to GDS: cdl -> sizing -> place -> route -> draw."""
import argparse
import time
from pathlib import Path

from . import draw, place, route
from .cdl import parse_cdl
from .sizing import apply_sizing

BUILD = Path(__file__).resolve().parent.parent / "build"


WIDEN = (0, 1, 2)   # extra gate columns tried, in order, when the router finds no routing


def place_and_route(cell, route_timeout):
    """The proven-minimum placement first; only if that cannot be routed, one or two more
    gate columns (labs whose cells route at the minimum never reach the fallback)."""
    failed_s = 0.0
    for extra in WIDEN:
        p = place.place(cell, extra=extra)
        t = time.time()
        try:
            # a widened cell gets one short try each: most of them do not route at all
            tries = route.TRIES if extra == 0 else route.TRIES[:1]
            r = route.route(p, cell.pins, timeout_s=route_timeout, tries=tries)
        except route.RouteError as e:
            err, failed_s = e, failed_s + time.time() - t
            continue
        r.stats["failed_tries_s"] = round(failed_s, 2)   # router time spent on narrower tries
        return p, r
    raise err


def generate(cdl_path, sizing_path, out_dir=BUILD / "cells", route_timeout=route.WALL_SAFETY_S):
    """Returns (cell, placement, routing, gds path). Raises PlaceError / RouteError naming
    the device or net it could not handle; no GDS is written then."""
    cell = parse_cdl(cdl_path)
    apply_sizing(cell, sizing_path)
    p, r = place_and_route(cell, route_timeout)
    gds = draw.draw(p, r, cell.pins, Path(out_dir) / f"{cell.name}.gds")
    return cell, p, r, gds


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("cdl")
    ap.add_argument("sizing")
    ap.add_argument("--out", default=str(BUILD / "cells"))
    a = ap.parse_args(argv)
    t = time.time()
    cell, p, r, gds = generate(a.cdl, a.sizing, a.out)
    print(f"{cell.name}: {p.sites} sites (G={p.G}, {p.status} in {p.solve_s:.2f}s), "
          f"routed in {r.seconds:.1f}s {r.stats}, Metal2 shapes {r.metal2} -> {gds} ({time.time() - t:.1f}s)")


if __name__ == "__main__":
    main()
