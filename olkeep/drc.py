"""DRC of a cell in isolation and in every abutment arrangement, attributed per arrangement.

One kit.run_drc per call: check_cells puts many cells into one GDS, since each run of the
kit's run_drc.py costs ~15 s of start-up.
"""
from pathlib import Path

from . import kit
from .arrange import build_batch_gds, build_check_gds


class DrcAttributionError(RuntimeError):
    """A violation lies outside every arrangement: the check layout itself is wrong."""


def _attribute(res, boxes):
    """{key: {arr: {rule: count}}} from one DrcResult; boxes: {key: {arr: bbox}}."""
    out = {k: {a: res.rules_in(b) for a, b in arrs.items()} for k, arrs in boxes.items()}
    stray = []
    for rule, locs in res.violations.items():
        for (x1, y1, x2, y2) in locs:
            if not any(x2 >= a and x1 <= c and y2 >= b and y1 <= d
                       for arrs in boxes.values() for (a, b, c, d) in arrs.values()):
                stray.append((rule, (x1, y1, x2, y2)))
    if stray:
        raise DrcAttributionError(f"violations between arrangements: {stray[:10]}")
    return out


def check_cell(cell_gds, cell_name, run_dir):
    """{arrangement: {rule: count}} for one cell; an empty dict per arrangement means clean."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    gds = run_dir / f"{cell_name}_checks.gds"
    boxes = build_check_gds(cell_gds, cell_name, gds)
    res = kit.run_drc(gds, f"{cell_name}_checks", run_dir / "drc")
    return _attribute(res, {cell_name: boxes})[cell_name]


def check_cells(cells, run_dir, top_name="batch_checks"):
    """Batch: cells = [(gds, name)]. Returns ({name: {arr: {rule: count}}}, DrcResult)."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    gds = run_dir / f"{top_name}.gds"
    boxes = build_batch_gds(cells, gds, top_name=top_name)
    res = kit.run_drc(gds, top_name, run_dir / "drc")
    return _attribute(res, boxes), res
