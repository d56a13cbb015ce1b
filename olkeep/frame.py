"""The row frame: drawing it, and measuring it back from any cell (ours or the kit's).

`measure_cell` and `expected_frame` return dicts with the same keys, so a test can hold the
kit's cells and our stubs to template.py with one equality.
"""
import klayout.db as db

from . import kit
from . import template as T

_EPS = 0.005   # a column this far inside the boundary: what an abutting neighbour sees


def _li(layout, name):
    return layout.layer(*T.LAYERS[name])


def _r(v):
    return round(v, 3)


# ------------------------------------------------------------------ drawing
def draw_frame(layout, cell, sites, supplies=("VSS", "VDD")):
    """Draw the frame of a `sites`-wide row cell into `cell`. Returns the width in um.

    Ties as in sg13g2_stdcell: full-width P+ and N+ Activ strips under the rails, one contact
    per site, the Metal1 rail covering them, so every cell ties its own well and substrate.
    """
    if sites < 1:
        raise ValueError("a cell is at least one site wide")
    w = T.snap(sites * T.SITE)
    vss, vdd = supplies

    def box(name, x1, y1, x2, y2):
        cell.shapes(_li(layout, name)).insert(db.DBox(x1, y1, x2, y2))

    box("prBoundary", 0, 0, w, T.HEIGHT)
    for (y1, y2), net in ((T.RAIL_VSS, vss), (T.RAIL_VDD, vdd)):
        box("Metal1", 0, y1, w, y2)
        box("Metal1.pin", 0, y1, w, y2)
        # label at the rail centre, inside the pin shape
        t = db.DText(net, db.DTrans(T.snap(w / 2), T.snap((y1 + y2) / 2)))
        t.size = T.PIN_LABEL_SIZE
        cell.shapes(_li(layout, "Metal1.text")).insert(t)
    box("Activ", 0, T.SUBTIE_ACTIV[0], w, T.SUBTIE_ACTIV[1])
    box("Activ", 0, T.WELLTIE_ACTIV[0], w, T.WELLTIE_ACTIV[1])
    for k in range(sites):
        x = T.snap(T.TIE_CONT_X0 + k * T.SITE)
        box("Cont", x, T.TIE_CONT_Y_VSS[0], x + T.CNT, T.TIE_CONT_Y_VSS[1])
        box("Cont", x, T.TIE_CONT_Y_VDD[0], x + T.CNT, T.TIE_CONT_Y_VDD[1])
    o = T.PSD_X_OVERHANG
    box("pSD", -o, T.PSD_LOW[0], w + o, T.PSD_LOW[1])      # makes the substrate tie P+
    box("pSD", -o, T.PSD_HIGH[0], w + o, T.PSD_HIGH[1])    # PMOS band; well tie stays N+
    n = T.NWELL_X_OVERHANG
    box("NWell", -n, T.NWELL_Y[0], w + n, T.NWELL_Y[1])
    return w


# ------------------------------------------------------------------ measuring
def expected_frame(sites):
    """What measure_cell must return for a `sites`-wide cell built on template.py."""
    w = T.snap(sites * T.SITE)
    return {
        "HEIGHT": T.HEIGHT,
        "SITES": sites,
        "WIDTH_IS_SITE_MULTIPLE": True,
        "PRBOUNDARY_LAYER": T.LAYERS["prBoundary"],
        "PRBOUNDARY_ORIGIN": (0.0, 0.0),
        "PRBOUNDARY_ON_DRAWING": False,     # the kit's outline is on 189/4, never 189/0
        "RAIL_W": (T.RAIL_W, T.RAIL_W),
        "RAIL_VSS": T.RAIL_VSS,
        "RAIL_VDD": T.RAIL_VDD,
        "RAIL_X": ((0.0, w), (0.0, w)),
        "RAIL_LABELS": {"VSS": T.LAYERS["Metal1.text"], "VDD": T.LAYERS["Metal1.text"]},
        "RAIL_LABEL_INSIDE_PIN": {"VSS": True, "VDD": True},
        "PIN_LAYER": T.LAYERS["Metal1.pin"],
        "SUBTIE_ACTIV": T.SUBTIE_ACTIV,
        "SUBTIE_ACTIV_X": (0.0, w),
        "WELLTIE_ACTIV": T.WELLTIE_ACTIV,
        "WELLTIE_ACTIV_X": (0.0, w),
        "TIE_CONT_Y_VSS": T.TIE_CONT_Y_VSS,
        "TIE_CONT_Y_VDD": T.TIE_CONT_Y_VDD,
        "TIE_CONT_X_VSS": tuple(T.snap(T.TIE_CONT_X0 + k * T.SITE) for k in range(sites)),
        "TIE_CONT_X_VDD": tuple(T.snap(T.TIE_CONT_X0 + k * T.SITE) for k in range(sites)),
        "PSD_LOW": T.PSD_LOW,
        "PSD_LOW_X_OVERHANG": (T.PSD_X_OVERHANG, T.PSD_X_OVERHANG),
        "PSD_HIGH_TOP": T.PSD_HIGH[1],
        "PSD_HIGH_BOTTOM_AT_EDGES": (T.PSD_HIGH[0], T.PSD_HIGH[0]),
        "PSD_HIGH_X_OVERHANG": (T.PSD_X_OVERHANG, T.PSD_X_OVERHANG),
        "NWELL_TOP": T.NWELL_Y[1],
        "NWELL_BOTTOM_AT_EDGES": (T.NWELL_Y[0], T.NWELL_Y[0]),
        "NWELL_X_OVERHANG": (T.NWELL_X_OVERHANG, T.NWELL_X_OVERHANG),
        "WELLTIE_IS_NPLUS": True,      # no pSD over the well-tie strip
        "SUBTIE_IN_PSD": True,         # pSD covers the whole substrate-tie strip
    }


def _region(layout, cell, name):
    r = db.Region(cell.begin_shapes_rec(_li(layout, name)))
    r.merge()
    return r


def _dbox(layout, b):
    return b.to_dtype(layout.dbu)


def _probe(layout, region, x1, y1, x2, y2):
    """Bounding box (um) of region inside the probe box, or None."""
    p = region & db.Region(db.DBox(x1, y1, x2, y2).to_itype(layout.dbu))
    return None if p.is_empty() else _dbox(layout, p.bbox())


def _column(layout, region, x, ylo, yhi):
    """y-extent of the region at the column x (a thin vertical probe)."""
    b = _probe(layout, region, x - _EPS / 2, ylo, x + _EPS / 2, yhi)
    return None if b is None else (_r(b.bottom), _r(b.top))


def measure_cell(layout, cell):
    """Frame features of a row cell, read from its shapes. Origin = prBoundary lower left."""
    m = {}
    prb = _region(layout, cell, "prBoundary")
    m["PRBOUNDARY_LAYER"] = T.LAYERS["prBoundary"] if not prb.is_empty() else None
    li0 = layout.find_layer(T.LAYERS["prBoundary"][0], 0)
    m["PRBOUNDARY_ON_DRAWING"] = li0 is not None and not cell.begin_shapes_rec(li0).at_end()
    if prb.is_empty():
        return m
    pb = _dbox(layout, prb.bbox())
    w, h = pb.width(), pb.height()
    m["PRBOUNDARY_ORIGIN"] = (_r(pb.left), _r(pb.bottom))
    m["HEIGHT"] = _r(h)
    m["SITES"] = round(w / T.SITE)
    m["WIDTH_IS_SITE_MULTIPLE"] = abs(w / T.SITE - round(w / T.SITE)) < 1e-6
    xl, xr = pb.left + _EPS, pb.right - _EPS

    # rails: Metal1 pin shapes touching y=0 and y=HEIGHT
    pins = _region(layout, cell, "Metal1.pin")
    rails = {}
    for key, y in (("RAIL_VSS", pb.bottom), ("RAIL_VDD", pb.top)):
        b = None
        for poly in pins.each():
            pbx = _dbox(layout, poly.bbox())
            if pbx.bottom <= y <= pbx.top and pbx.width() >= w - 1e-6:
                b = pbx
        rails[key] = b
        m[key] = None if b is None else (_r(b.bottom), _r(b.top))
    m["RAIL_W"] = tuple(None if b is None else _r(b.height()) for b in rails.values())
    m["RAIL_X"] = tuple(None if b is None else (_r(b.left), _r(b.right)) for b in rails.values())
    m["PIN_LAYER"] = T.LAYERS["Metal1.pin"] if not pins.is_empty() else None

    # rail labels: which layer holds VSS/VDD text, and does it sit inside the rail pin
    labels, inside = {}, {}
    for name, lay in T.LAYERS.items():
        li = layout.find_layer(*lay)
        if li is None:
            continue
        for s in cell.shapes(li).each():
            if s.is_text() and s.text_string in ("VSS", "VDD"):
                labels[s.text_string] = lay
                p = s.dtext.trans.disp
                rb = rails["RAIL_VSS" if s.text_string == "VSS" else "RAIL_VDD"]
                inside[s.text_string] = rb is not None and rb.contains(db.DPoint(p.x, p.y))
    m["RAIL_LABELS"] = labels
    m["RAIL_LABEL_INSIDE_PIN"] = inside

    # tie strips: Activ crossing the rail centre lines
    act = _region(layout, cell, "Activ")
    for key, y in (("SUBTIE_ACTIV", pb.bottom), ("WELLTIE_ACTIV", pb.top)):
        col = [_column(layout, act, x, y - 1, y + 1) for x in (xl, xr)]
        # the strip as a neighbour sees it: same y-extent at both cell edges
        m[key] = col[0] if col[0] == col[1] else tuple(col)
        b = _probe(layout, act, pb.left - 1, y - _EPS, pb.right + 1, y + _EPS)
        m[key + "_X"] = None if b is None else (_r(b.left), _r(b.right))

    # tie contacts: those on the rail centre lines
    cont = _region(layout, cell, "Cont")
    for key, y in (("VSS", pb.bottom), ("VDD", pb.top)):
        boxes = sorted({(_r(b.left), _r(b.bottom), _r(b.right), _r(b.top))
                        for b in (_dbox(layout, p.bbox()) for p in cont.each())
                        if b.bottom < y < b.top})
        ys = {(b[1], b[3]) for b in boxes}
        m["TIE_CONT_Y_" + key] = ys.pop() if len(ys) == 1 else tuple(sorted(ys))
        m["TIE_CONT_X_" + key] = tuple(b[0] for b in boxes)

    # pSD: the lower band around the substrate tie, the upper band at the cell edges
    psd = _region(layout, cell, "pSD")
    low = _probe(layout, psd, pb.left - 1, pb.bottom - 0.5, pb.right + 1, pb.bottom + 0.5)
    m["PSD_LOW"] = None if low is None else (_r(low.bottom), _r(low.top))
    m["PSD_LOW_X_OVERHANG"] = None if low is None else (_r(pb.left - low.left), _r(low.right - pb.right))
    mid = (pb.bottom + 1.0, pb.top - 0.1)
    hi = _probe(layout, psd, pb.left - 1, mid[0], pb.right + 1, mid[1])
    m["PSD_HIGH_TOP"] = None if hi is None else _r(hi.top)
    m["PSD_HIGH_BOTTOM_AT_EDGES"] = tuple(
        None if c is None else c[0] for c in (_column(layout, psd, x, *mid) for x in (xl, xr)))
    m["PSD_HIGH_X_OVERHANG"] = None if hi is None else (_r(pb.left - hi.left), _r(hi.right - pb.right))

    nw = _region(layout, cell, "NWell")
    nb = None if nw.is_empty() else _dbox(layout, nw.bbox())
    m["NWELL_TOP"] = None if nb is None else _r(nb.top)
    m["NWELL_BOTTOM_AT_EDGES"] = tuple(
        None if c is None else c[0] for c in (_column(layout, nw, x, pb.bottom, pb.top + 1) for x in (xl, xr)))
    m["NWELL_X_OVERHANG"] = None if nb is None else (_r(pb.left - nb.left), _r(nb.right - pb.right))

    # tie polarity: N+ = Activ without pSD (the kit never draws nSD)
    def strip(y1, y2):
        return act & db.Region(db.DBox(pb.left, y1, pb.right, y2).to_itype(layout.dbu))
    wt = strip(*T.WELLTIE_ACTIV)
    st = strip(*T.SUBTIE_ACTIV)
    m["WELLTIE_IS_NPLUS"] = not wt.is_empty() and (wt & psd).is_empty()
    m["SUBTIE_IN_PSD"] = not st.is_empty() and (st - psd).is_empty()
    return m


_kit_layout = None


def kit_layout():
    """The kit's stdcell GDS, read once."""
    global _kit_layout
    if _kit_layout is None:
        _kit_layout = db.Layout()
        _kit_layout.read(str(kit.stdcell_gds()))
    return _kit_layout


def measure_kit_cell(name):
    ly = kit_layout()
    c = ly.cell(name)
    if c is None:
        raise KeyError(f"no cell {name} in the kit stdcell GDS")
    return measure_cell(ly, c)
