"""Write a placed and routed cell with klayout.db: devices, ties, wells, implants, routing, pins.

Every shape comes from geom (Activ, poly, contact positions) or the routing (Metal1 nodes,
joins, strips, chosen poly pads); every size from template.py.
"""
from pathlib import Path

import klayout.db as db

from . import frame
from . import pins as pins_mod
from . import template as T
from .geom import Geometry
from .place import Placement
from .route import Routing


def _box(cell, layout, name, x1, y1, x2, y2):
    cell.shapes(layout.layer(*T.LAYERS[name])).insert(
        db.DBox(T.snap(x1), T.snap(y1), T.snap(x2), T.snap(y2)))


def _centred(cell, layout, name, x, y, w, h):
    _box(cell, layout, name, x - w / 2, y - h / 2, x + w / 2, y + h / 2)


def _metal(cell, layout, r: Routing, pins, width):
    R = len(T.M1_ROWS)
    shapes = {}

    def m1(net, x1, y1, x2, y2):
        shapes.setdefault(net, []).append((x1, y1, x2, y2))
    for (x, ri), net in r.nodes.items():
        y = T.M1_ROWS[ri]
        m1(net, x - T.M1_PAD_W / 2, y - T.M1_PAD_H / 2, x + T.M1_PAD_W / 2, y + T.M1_PAD_H / 2)
    for (xa, ri), (xb, _) in r.joins:
        y = T.M1_ROWS[ri]
        m1(r.nodes[(xa, ri)], xa, y - T.M1_PAD_H / 2, xb, y + T.M1_PAD_H / 2)
    for (x, ri) in r.vedges:
        # beside a via the strip is as wide as the via pad: no M1.b notch between them
        w = max(r.wide.get((x, ri), 0.0), T.M1_W)
        m1(r.nodes[(x, ri)], x - w / 2, T.M1_ROWS[ri], x + w / 2, T.M1_ROWS[ri + 1])
    for (x, ri, y) in r.anchors:   # a via on a node: 0.29 x 0.21; on a strip: inside it
        w, h = T.V1_M1_PAD if y in T.M1_ROWS else T.V1_M1_PAD_V
        m1(r.nodes[(x, ri)], x - w / 2, y - h / 2, x + w / 2, y + h / 2)
    for x, side in r.rail_edges:
        if side == "bottom":
            m1(r.nodes[(x, 0)], x - T.M1_W / 2, 0, x + T.M1_W / 2, T.M1_ROWS[0])
        else:
            m1(r.nodes[(x, R - 1)], x - T.M1_W / 2, T.M1_ROWS[R - 1], x + T.M1_W / 2, T.HEIGHT)
    rails = {T.RAIL_NETS["bottom"]: _rails(width)[:1], T.RAIL_NETS["top"]: _rails(width)[1:]}
    pins_mod.check(r.access, {n: shapes.get(n, []) + rails.get(n, []) for n in set(shapes) | set(rails)})
    for net, pads in r.access.items():   # the router's pads on the LEF tracks (pins.py)
        shapes[net] += pads
    for net in pins:   # a block router's landing: a Via1 pad on the kit's tracks (issue 12)
        if r.access.get(net):
            continue
        piece = _pin_piece(shapes.get(net, []), r, net)
        others = [b for n, bs in shapes.items() for b in bs if not (n == net and b in piece)]
        pad = _access_pad(piece, others + _rails(width), width)
        if pad:
            shapes[net].append(pad)
    for net, boxes in shapes.items():
        piece = _pin_piece(boxes, r, net) if net in pins else []
        for b in boxes:
            _box(cell, layout, "Metal1", *b)
        for b in piece:
            _box(cell, layout, "Metal1.pin", *b)
    for net in pins:
        piece = _pin_piece(shapes.get(net, []), r, net)
        at = sorted(v for v, n in r.nodes.items() if n == net and _inside(v, piece))
        if not at:
            raise ValueError(f"pin {net} has no Metal1 to carry its label")
        x, ri = at[len(at) // 2]
        t = db.DText(net, db.DTrans(T.snap(x), T.M1_ROWS[ri]))
        t.size = T.PIN_LABEL_SIZE
        cell.shapes(layout.layer(*T.LAYERS["Metal1.text"])).insert(t)


def _touch(a, b):
    return a[0] <= b[2] + 1e-9 and b[0] <= a[2] + 1e-9 and a[1] <= b[3] + 1e-9 and b[1] <= a[3] + 1e-9


def _inside(v, boxes):
    x, y = v[0], T.M1_ROWS[v[1]]
    return any(b[0] - 1e-9 <= x <= b[2] + 1e-9 and b[1] - 1e-9 <= y <= b[3] + 1e-9 for b in boxes)


# the tech LEF's Via1 Metal1 enclosure (Via1_XX / Via1_YX: 0.29 x 0.21) and its tracks
# (Metal2 vertical, pitch 0.48, offset 0; Metal1 horizontal, pitch 0.42, offset 0)
VIA1_M1 = ((0.145, 0.105), (0.105, 0.145))
TRACK_X, TRACK_Y = T.SITE, 0.42


def _rails(width):
    return [(0.0, T.RAIL_VSS[0], width, T.RAIL_VSS[1]), (0.0, T.RAIL_VDD[0], width, T.RAIL_VDD[1])]


def _box_gap(a, b):
    dx = max(0.0, max(a[0], b[0]) - min(a[2], b[2]))
    dy = max(0.0, max(a[1], b[1]) - min(a[3], b[3]))
    return (dx * dx + dy * dy) ** 0.5


def _access_pad(piece, others, width):
    """A Metal1 box of the Via1 enclosure centred on a track crossing, overlapping the pin's
    piece, at M1.b or more from all other Metal1 (other nets, rails, other pieces) and from
    the piece's boxes it does not touch (no notch), and M1.b/2 inside the cell's edges; the
    crossing nearest the piece's centre first. None when no crossing has room."""
    if not piece:
        return None
    cx = sum((b[0] + b[2]) / 2 for b in piece) / len(piece)
    cy = sum((b[1] + b[3]) / 2 for b in piece) / len(piece)
    lo_x, hi_x = min(b[0] for b in piece), max(b[2] for b in piece)
    lo_y, hi_y = min(b[1] for b in piece), max(b[3] for b in piece)
    xs = [k * TRACK_X for k in range(int(lo_x // TRACK_X), int(hi_x // TRACK_X) + 2)]
    ys = [j * TRACK_Y for j in range(int(lo_y // TRACK_Y), int(hi_y // TRACK_Y) + 2)]
    for x, y in sorted(((x, y) for x in xs for y in ys), key=lambda v: (abs(v[0] - cx) + abs(v[1] - cy), v)):
        for hx, hy in VIA1_M1:
            b = (round(x - hx, 3), round(y - hy, 3), round(x + hx, 3), round(y + hy, 3))
            if b[0] < T.M1_S / 2 or b[2] > width - T.M1_S / 2:
                continue
            if not any(_box_gap(b, o) == 0 and _overlap(b, o) for o in piece):
                continue
            if any(_box_gap(b, o) < T.M1_S - 1e-9 for o in others):
                continue
            if any(0 < _box_gap(b, o) < T.M1_S - 1e-9 for o in piece):
                continue
            return b
    return None


def _overlap(a, b):
    """a and b share area (not just an edge): the pad joins the pin as one polygon."""
    return min(a[2], b[2]) - max(a[0], b[0]) > 1e-9 and min(a[3], b[3]) - max(a[1], b[1]) > 1e-9


def _pin_piece(boxes, r, net):
    """The one Metal1 piece of a pin net that carries its pin shape and label: the piece with
    the most access pads, then the most nodes. A net may have more pieces, joined through
    diffusion or poly; a pin shape on each would be a LEF port the block router could not use
    as one (must-join pins)."""
    comps = []
    for b in boxes:
        hit = [c for c in comps if any(_touch(b, o) for o in c)]
        merged = [b] + [o for c in hit for o in c]
        comps = [c for c in comps if c not in hit] + [merged]
    nodes = [v for v, n in r.nodes.items() if n == net]
    pads = r.access.get(net, [])
    return max(comps, key=lambda c: (sum(b in c for b in pads), sum(_inside(v, c) for v in nodes),
                                     -min(o[0] for o in c)),
               default=[])


def _metal2(cell, layout, r: Routing):
    """Via1 cuts, and per Metal2 track one wire from its lowest to its highest via, the
    via's Metal2 endcap (V1_M2_PAD) at both ends (route_m2.py)."""
    for (x, y) in r.vias:
        _centred(cell, layout, "Via1", x, y, T.V1, T.V1)
    w, h = T.V1_M2_PAD
    for x, (_, lo, hi) in r.m2.items():
        _box(cell, layout, "Metal2", x - w / 2, lo - h / 2, x + w / 2, hi + h / 2)


def draw(p: Placement, r: Routing, pins, out_gds: Path):
    """Write the cell to out_gds with top cell p.cell."""
    g: Geometry = r.geom
    layout = db.Layout()
    layout.dbu = T.DBU
    cell = layout.create_cell(p.cell)
    frame.draw_frame(layout, cell, p.sites, supplies=(T.RAIL_NETS["bottom"], T.RAIL_NETS["top"]))
    for _, b in g.activ:
        _box(cell, layout, "Activ", *b)
    for part in g.parts:
        for b in part.fixed:
            _box(cell, layout, "GatPoly", *b)
    for c in r.pads:
        for b in c.shapes:
            _box(cell, layout, "GatPoly", *b)
        if c.cont is not None:
            _box(cell, layout, "Cont", *c.cont)
    for (row, k), (x, rows) in r.contacts.items():
        for ri in rows:
            _centred(cell, layout, "Cont", x, T.M1_ROWS[ri], T.CNT, T.CNT)
    signal_pins = [q for q in pins if q not in T.RAIL_NETS.values()]
    _metal(cell, layout, r, signal_pins, p.sites * T.SITE)
    _metal2(cell, layout, r)
    out_gds = Path(out_gds)
    out_gds.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out_gds))
    return out_gds
