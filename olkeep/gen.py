"""One cell from its lab inputs to GDS: cdl -> sizing -> place -> route -> draw."""
import argparse
import time
from pathlib import Path

from . import draw, place, route
from .cdl import parse_cdl
from .sizing import apply_sizing

BUILD = Path(__file__).resolve().parent.parent / "build"


def generate(cdl_path, sizing_path, out_dir=BUILD / "cells", route_timeout=120.0):
    """Returns (cell, placement, routing, gds path). Raises PlaceError / RouteError naming
    the device or net it could not handle; no GDS is written then."""
    cell = parse_cdl(cdl_path)
    apply_sizing(cell, sizing_path)
    p = place.place(cell)
    r = route.route(p, cell.pins, timeout_s=route_timeout)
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
