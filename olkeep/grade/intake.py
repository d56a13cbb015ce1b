"""Intake: one submission (script or GDS) in, each lab cell it holds written alone as GDS."""
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from .. import template as T
from ..frame import measure_cell
from .sandbox import SubmissionError, load
from .sheet import _row


@dataclass
class _Cell:
    sub_index: int
    name: str
    gds: Path          # the cell alone, flattened, under its own name
    drc_name: str      # unique name in the batch DRC GDS
    drc_gds: Path
    layout: object
    cell: object
    frame: dict
    frame_problem: str = ""


def _frame_problem(m):
    if m.get("PRBOUNDARY_LAYER") is None:
        return "no prBoundary (189/4): the cell cannot be placed in a row"
    if m.get("PRBOUNDARY_ORIGIN") != (0.0, 0.0):
        return f"prBoundary starts at {m.get('PRBOUNDARY_ORIGIN')}, not at the origin"
    if abs(m.get("HEIGHT", 0) - T.HEIGHT) > 1e-6:
        return f"prBoundary height {m.get('HEIGHT')} um, the row is {T.HEIGHT} um"
    return ""


def _write_alone(layout, cell, name, path):
    ly = db.Layout()
    ly.dbu = layout.dbu
    c = ly.create_cell(name)
    c.copy_tree(cell)
    c.flatten(-1, True)
    for t in [t for t in ly.top_cells() if t.cell_index() != c.cell_index()]:
        t.prune_cell()
    path.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(path))
    return ly, c


def _intake(i, sub, lab, work, script_timeout):
    """(input Row, [_Cell]) for one submission."""
    names = [c.name for c in lab.cells]
    kind = "script" if Path(sub).suffix == ".py" else "GDS"
    try:
        ly, notes = load(sub, work / "script", timeout_s=script_timeout)
        if abs(ly.dbu - T.DBU) > 1e-12:
            raise SubmissionError(f"database unit {ly.dbu} um, the kit uses {T.DBU} um")
        tops = [c for c in ly.top_cells()]
        if not tops:
            raise SubmissionError("GDS has no top cell")
        ours = [t for t in tops if t.name in names]
        other = [t.name for t in tops if t.name not in names]
        if not ours:
            if len(tops) == 1:
                raise SubmissionError(f"top cell '{tops[0].name}' is not a cell of {lab.name} "
                                      f"(expected one of: {', '.join(names)})")
            raise SubmissionError(f"{len(tops)} top cells ({', '.join(other[:5])}), none a cell of {lab.name}")
        if other:
            raise SubmissionError(f"{len(tops)} top cells ({', '.join(t.name for t in tops)}); "
                                  f"a submission holds only {lab.name} cells as top cells")
    except SubmissionError as e:
        return _row("input", False, kind, None, "", str(e)), []
    cells = []
    for t in ours:
        gds = work / t.name / f"{t.name}.gds"
        cly, c = _write_alone(ly, t, t.name, gds)
        dname = f"s{i}_{t.name}"
        dgds = work / t.name / f"{dname}.gds"
        _write_alone(ly, t, dname, dgds)
        m = measure_cell(cly, c)
        cells.append(_Cell(i, t.name, gds, dname, dgds, cly, c, m, _frame_problem(m)))
    detail = "; ".join(notes + [f"cells: {', '.join(c.name for c in cells)}"])
    return _row("input", True, kind, None, "", detail), cells
