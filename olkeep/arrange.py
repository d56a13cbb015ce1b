"""Abutment arrangements of a cell with kit neighbours, laid out in one GDS for one DRC run.

Each arrangement is its own subcell, placed a gap apart, so a violation is attributed to an
arrangement by its bbox. The gap exceeds the longest reach of any kit rule that can fire on
the layers drawn (drc_reach: LU.a/LU.b's 20 um tie distance today), so no rule sees one
arrangement from another: the "alone" copy is checked as if it were alone.
Kit cells appear here only as neighbours, in a check GDS under build/.
"""
from pathlib import Path

import klayout.db as db

from . import template as T
from .drc_reach import longest_reach
from .frame import kit_layout

GAP_MARGIN = 1.0   # um beyond the longest rule reach
INV, DFF = "sg13g2_inv_1", "sg13g2_dfrbp_1"
CELL = "<cell>"

# each arrangement: rows of cell names, bottom row first; a row is placed at (y, mirrored)
# "rows_vdd": row 2 mirrored above, sharing VDD. "rows_vss": row 2 mirrored below, sharing VSS.
ARRANGEMENTS = {
    "alone": [[CELL]],
    "inv_left": [[INV, CELL]],
    "inv_right": [[CELL, INV]],
    "dff_left": [[DFF, CELL]],
    "dff_right": [[CELL, DFF]],
    "self": [[CELL, CELL, CELL]],
    "rows_vdd": [[INV, CELL, DFF, CELL], [CELL, DFF, CELL, INV]],
    "rows_vss": [[INV, CELL, DFF, CELL], [CELL, DFF, CELL, INV]],
}
_ROW2 = {"rows_vdd": 2 * T.HEIGHT, "rows_vss": 0.0}   # y of the mirror axis for row 2


def _boundary_width(layout, cell):
    li = layout.find_layer(*T.LAYERS["prBoundary"])
    r = db.Region(cell.begin_shapes_rec(li)) if li is not None else db.Region()
    if r.is_empty():
        raise ValueError(f"{cell.name}: no prBoundary on {T.LAYERS['prBoundary']}")
    b = r.bbox().to_dtype(layout.dbu)
    if abs(b.left) > 1e-9 or abs(b.bottom) > 1e-9:
        raise ValueError(f"{cell.name}: prBoundary must start at the origin, is {b}")
    return b.width()


def _import(target, src_layout, src_cell):
    """Deep copy of src_cell into target (renamed by klayout if the name is taken)."""
    c = target.create_cell(src_cell.name)
    c.copy_tree(src_cell)
    return c


def _read_cell(cell_gds, cell_name):
    ly = db.Layout()
    ly.read(str(cell_gds))
    c = ly.cell(cell_name)
    if c is None:
        raise ValueError(f"{cell_gds}: no cell {cell_name}")
    return ly, c


def gap_for(layout):
    """um between arrangements in `layout`: past the reach of every rule its layers can fire."""
    drawn = {(layout.get_info(li).layer, layout.get_info(li).datatype) for li in layout.layer_indexes()
             if any(not c.shapes(li).is_empty() for c in layout.each_cell())}
    return longest_reach(drawn)[0] + GAP_MARGIN


def add_checks(target, cell, neighbours, top_name, gap):
    """Build `top_name` in target with every arrangement of `cell`. Returns (top, {arr: DBox})."""
    top = target.create_cell(top_name)
    parts = {CELL: cell, **neighbours}
    width = {k: _boundary_width(target, c) for k, c in parts.items()}
    boxes, y = {}, 0.0
    for arr, rows in ARRANGEMENTS.items():
        sub = target.create_cell(f"{top_name}_{arr}")
        for r, row in enumerate(rows):
            x = 0.0
            for name in row:
                if r == 0:
                    t = db.DCplxTrans(1, 0, False, x, 0)
                else:   # mirrored in y about the shared rail
                    t = db.DCplxTrans(1, 0, True, x, _ROW2[arr])
                sub.insert(db.DCellInstArray(parts[name].cell_index(), t))
                x += width[name]
        b = sub.dbbox()
        t = db.DTrans(0, y - b.bottom)   # stack upwards, `gap` between bboxes
        top.insert(db.DCellInstArray(sub.cell_index(), t))
        boxes[arr] = b.moved(0, y - b.bottom)
        y = boxes[arr].top + gap
    return top, boxes


def _kit_neighbours(target):
    kl = kit_layout()
    return {n: _import(target, kl, kl.cell(n)) for n in (INV, DFF)}


def _as_tuple(b):
    return (round(b.left, 3), round(b.bottom, 3), round(b.right, 3), round(b.top, 3))


def build_check_gds(cell_gds, cell_name, out_gds):
    """One GDS, top cell `<cell>_checks`, with every arrangement. Returns {arr: bbox um}."""
    return build_batch_gds([(cell_gds, cell_name)], out_gds, top_name=f"{cell_name}_checks")[cell_name]


def build_batch_gds(cells, out_gds, top_name="batch_checks"):
    """Many cells' arrangements in one GDS (one DRC run). cells: [(gds, name)].

    Returns {cell_name: {arr: bbox um}} in top-cell coordinates.
    """
    target = db.Layout()
    target.dbu = T.DBU
    neigh = _kit_neighbours(target)
    checks, cells_in = [], []
    for gds, name in cells:
        src_ly, src = _read_cell(gds, name)
        if abs(src_ly.dbu - T.DBU) > 1e-12:
            raise ValueError(f"{gds}: dbu {src_ly.dbu}, expected {T.DBU}")
        cells_in.append((name, _import(target, src_ly, src)))
    gap = gap_for(target)
    for name, cell in cells_in:
        checks.append((name, *add_checks(target, cell, neigh, f"{name}_checks", gap)))
    if len(checks) == 1 and checks[0][1].name == top_name:
        top, x_of = checks[0][1], {checks[0][0]: 0.0}
    else:
        top, x, x_of = target.create_cell(top_name), 0.0, {}
        for name, chk, boxes in checks:
            left = min(b.left for b in boxes.values())
            top.insert(db.DCellInstArray(chk.cell_index(), db.DTrans(x - left, 0)))
            x_of[name] = x - left
            x += max(b.right for b in boxes.values()) - left + gap
    out = Path(out_gds)
    out.parent.mkdir(parents=True, exist_ok=True)
    # only the one top cell and what it uses go into the file
    for c in [c for c in target.top_cells() if c.cell_index() != top.cell_index()]:
        c.prune_cell()
    # flat: the kit's lyrdb gives marker boxes in the coordinates of the cell they were found
    # in, and kit.run_drc does not map them to the top, so a flat top keeps bboxes meaningful
    top.flatten(-1, True)
    target.write(str(out))
    return {name: {a: _as_tuple(b.moved(x_of[name], 0)) for a, b in boxes.items()}
            for name, _, boxes in checks}
