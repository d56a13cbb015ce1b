"""Write a placed and routed cell with klayout.db: devices, ties, wells, implants, routing, pins.

Geometry follows template.py's slot grid; every number here comes from it.
"""
from pathlib import Path

import klayout.db as db

from .. import frame
from .. import template as T
from .place import Placement
from .route import Routing

ACT_EXT = T.CNT / 2 + T.CNT_ACT_ENC                       # 0.15: Activ past a contact centre
ACT_EXT_NARROW = T.SLOT - T.GAT_L / 2 - T.GAT_ACT_S      # 0.12: beside a narrower neighbour's gate
ROW_Y0 = {"N": T.N_ACT_Y0, "P": T.P_ACT_Y0}


def _box(cell, layout, name, x1, y1, x2, y2):
    cell.shapes(layout.layer(*T.LAYERS[name])).insert(
        db.DBox(T.snap(x1), T.snap(y1), T.snap(x2), T.snap(y2)))


def _centred(cell, layout, name, x, y, w, h):
    _box(cell, layout, name, x - w / 2, y - h / 2, x + w / 2, y + h / 2)


def _devices(cell, layout, p: Placement):
    """Activ per finger (narrowed beside a narrower neighbour, see ACT_EXT_NARROW) and one
    straight poly line per gate column."""
    spans = {}
    for row in ("N", "P"):
        slots = p.rows[row]
        y0 = ROW_Y0[row]
        for k in range(1, len(slots), 2):
            f = slots[k]
            if f is None:
                continue
            ext = []
            for j in (k - 2, k + 2):
                nb = slots[j] if 0 <= j < len(slots) else None
                ext.append(ACT_EXT_NARROW if nb is not None and nb.w < f.w - 1e-9 else ACT_EXT)
            _box(cell, layout, "Activ", T.slot_x(k - 1) - ext[0], y0, T.slot_x(k + 1) + ext[1], y0 + f.w)
            lo, hi = spans.get(k, (9e9, -9e9))
            spans[k] = (min(lo, y0 - T.GAT_ENDCAP), max(hi, y0 + f.w + T.GAT_ENDCAP))
    return spans


def _poly(cell, layout, spans, pad_row):
    for k, (lo, hi) in spans.items():
        y = T.M1_ROWS[pad_row[k]]
        lo, hi = min(lo, y - T.POLY_PAD / 2), max(hi, y + T.POLY_PAD / 2)
        x = T.slot_x(k)
        _box(cell, layout, "GatPoly", x - T.GAT_L / 2, lo, x + T.GAT_L / 2, hi)
        _centred(cell, layout, "GatPoly", x, y, T.POLY_PAD, T.POLY_PAD)
        _centred(cell, layout, "Cont", x, y, T.CNT, T.CNT)


def _metal(cell, layout, r: Routing, pins):
    R = len(T.M1_ROWS)
    shapes = {}   # net -> list of DBox on Metal1 (drawn on 8/0, and on 8/2 for pins)

    def m1(net, x1, y1, x2, y2):
        shapes.setdefault(net, []).append((x1, y1, x2, y2))
    for (k, ri), net in r.nodes.items():
        x, y = T.slot_x(k), T.M1_ROWS[ri]
        m1(net, x - T.M1_PAD_W / 2, y - T.M1_PAD_H / 2, x + T.M1_PAD_W / 2, y + T.M1_PAD_H / 2)
    for (k, ri) in r.vedges:
        x = T.slot_x(k)
        # beside a via the strip takes the via pad's width, or the two pads leave an M1.b notch
        w = T.V1_M1_PAD[0] if {(k, ri), (k, ri + 1)} & (r.vias | r.pin_pads) else T.M1_W
        m1(r.nodes[(k, ri)], x - w / 2, T.M1_ROWS[ri], x + w / 2, T.M1_ROWS[ri + 1])
    for k, side in r.rail_edges:
        x = T.slot_x(k)
        if side == "bottom":
            m1(r.nodes[(k, 0)], x - T.M1_W / 2, 0, x + T.M1_W / 2, T.M1_ROWS[0])
        else:
            m1(r.nodes[(k, R - 1)], x - T.M1_W / 2, T.M1_ROWS[R - 1], x + T.M1_W / 2, T.HEIGHT)
    for (k, ri) in r.vias | r.pin_pads:
        x, y = T.slot_x(k), T.M1_ROWS[ri]
        w, h = T.V1_M1_PAD
        m1(r.nodes[(k, ri)], x - w / 2, y - h / 2, x + w / 2, y + h / 2)
        if (k, ri) in r.vias:
            _centred(cell, layout, "Via1", x, y, T.V1, T.V1)
    # Metal2: every pad and horizontal join is as tall as a via pad (M2 endcap), so pads and
    # joins of a run line up and leave no notch; vertical joins are M2_W wide
    w, h = T.V1_M2_PAD
    for (k, ri), net in r.m2.items():
        x, y = T.slot_x(k), T.M1_ROWS[ri]
        _centred(cell, layout, "Metal2", x, y, w, h)
        if r.m2.get((k + 1, ri)) == net:
            _box(cell, layout, "Metal2", x, y - h / 2, T.slot_x(k + 1), y + h / 2)
        if r.m2.get((k, ri + 1)) == net:
            _box(cell, layout, "Metal2", x - w / 2, y, x + w / 2, T.M1_ROWS[ri + 1])
    for net, boxes in shapes.items():
        for b in boxes:
            _box(cell, layout, "Metal1", *b)
            if net in pins:
                _box(cell, layout, "Metal1.pin", *b)
    # one label per pin net, on a node of that net (the kit puts text on 8/25 inside the pin)
    for net in pins:
        at = sorted(kr for kr, n in r.nodes.items() if n == net)
        if not at:
            raise ValueError(f"pin {net} has no Metal1 to carry its label")
        pads = sorted(kr for kr in r.pin_pads if r.nodes[kr] == net)
        k, ri = pads[0] if pads else at[len(at) // 2]   # on the pin's access pad
        t = db.DText(net, db.DTrans(T.slot_x(k), T.M1_ROWS[ri]))
        t.size = T.PIN_LABEL_SIZE
        cell.shapes(layout.layer(*T.LAYERS["Metal1.text"])).insert(t)


def _contacts(cell, layout, r: Routing):
    for (row, k), rows in r.contacts.items():
        for ri in rows:
            _centred(cell, layout, "Cont", T.slot_x(k), T.M1_ROWS[ri], T.CNT, T.CNT)


def draw(p: Placement, r: Routing, pins, out_gds: Path):
    """Write the cell to out_gds with top cell p.cell."""
    layout = db.Layout()
    layout.dbu = T.DBU
    cell = layout.create_cell(p.cell)
    frame.draw_frame(layout, cell, p.sites, supplies=(T.RAIL_NETS["bottom"], T.RAIL_NETS["top"]))
    spans = _devices(cell, layout, p)
    _poly(cell, layout, spans, r.pad_row)
    _contacts(cell, layout, r)
    signal_pins = [q for q in pins if q not in T.RAIL_NETS.values()]
    _metal(cell, layout, r, signal_pins)
    out_gds = Path(out_gds)
    out_gds.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out_gds))
    return out_gds
