"""klayout.db helpers for the lab1 grading cases: read a reference cell, damage it, write it.

Each case folder holds case.py with `make(ref: dict, out: Path) -> Path`, where ref is
build.build_lab's result ({cell: {"gds", "sites", ...}}) and the returned path is the
submission (a GDS written under out, or a script). Nothing here writes outside `out`.
Coordinates are found from the reference's own shapes (labels, rails, gate/Activ overlaps),
never typed in, so a regenerated reference still yields the intended fault.
"""
from pathlib import Path

import klayout.db as db

from olkeep import template as T


class Cell:
    """A flat, editable copy of one reference cell: per-layer Regions plus texts."""

    def __init__(self, gds, name):
        ly = db.Layout()
        ly.read(str(gds))
        top = ly.cell(name)
        if top is None:
            raise ValueError(f"{gds}: no cell {name}")
        top.flatten(-1, True)
        self.name, self.dbu = name, ly.dbu
        self.layers, self.texts = {}, {}
        for li in ly.layer_indexes():
            info = ly.get_info(li)
            key = (info.layer, info.datatype)
            r = db.Region(top.shapes(li))
            if not r.is_empty():
                self.layers[key] = r
            ts = [s.text for s in top.shapes(li).each() if s.is_text()]
            if ts:
                self.texts[key] = ts

    # -- regions in um
    def r(self, name):
        return self.layers.setdefault(T.LAYERS[name], db.Region())

    def box(self, x1, y1, x2, y2):
        return db.Region(db.DBox(x1, y1, x2, y2).to_itype(self.dbu))

    def add(self, name, *box):
        self.layers[T.LAYERS[name]] = self.r(name) + self.box(*box)

    def cut(self, name, *box):
        self.layers[T.LAYERS[name]] = self.r(name) - self.box(*box)

    def bbox(self, region):
        return region.bbox().to_dtype(self.dbu)

    def polys(self, name):
        return [p for p in self.r(name).merged().each()]

    # -- labels
    def label(self, net):
        for ts in self.texts.values():
            for t in ts:
                if t.string == net:
                    return t.trans.disp.x * self.dbu, t.trans.disp.y * self.dbu
        raise KeyError(f"{self.name}: no label {net}")

    def relabel(self, fn):
        """fn(text string) -> new string (or None to delete)."""
        for key, ts in self.texts.items():
            out = []
            for t in ts:
                s = fn(t.string)
                if s is not None:
                    t2 = db.Text(t)
                    t2.string = s
                    out.append(t2)
            self.texts[key] = out

    def move_label(self, net, x, y):
        for ts in self.texts.values():
            for t in ts:
                if t.string == net:
                    t.trans = db.Trans(round(x / self.dbu), round(y / self.dbu))

    def boundary(self):
        return self.bbox(self.r("prBoundary"))

    def gates(self):
        """Transistor gates (GatPoly over Activ) as DBoxes, left to right."""
        g = (self.r("GatPoly") & self.r("Activ")).merged()
        return sorted((p.bbox().to_dtype(self.dbu) for p in g.each()), key=lambda b: (b.left, b.bottom))

    def write(self, path, name=None):
        ly = db.Layout()
        ly.dbu = self.dbu
        top = ly.create_cell(name or self.name)
        for (l, d), r in self.layers.items():
            top.shapes(ly.layer(l, d)).insert(r)
        for (l, d), ts in self.texts.items():
            li = ly.layer(l, d)
            for t in ts:
                top.shapes(li).insert(t)
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        ly.write(str(path))
        return path


def stretch(c, x_cut, dx):
    """Widen the cell by dx at x = x_cut: shapes right of the cut move right, shapes crossing
    it are stretched. Raises if a device, contact or via crosses the cut."""
    for name in ("Cont", "Via1"):
        if not (c.r(name) & c.box(x_cut - 1e-3, -1, x_cut + 1e-3, 5)).is_empty():
            raise ValueError(f"{name} crosses x={x_cut}")
    for g in c.gates():
        if g.left <= x_cut <= g.right:
            raise ValueError(f"a gate crosses x={x_cut}")
    big = 1000.0
    for key, r in list(c.layers.items()):
        left = r & c.box(-big, -big, x_cut, big)
        right = (r & c.box(x_cut, -big, big, big)).moved(round(dx / c.dbu), 0)
        edge = r & c.box(x_cut - 0.001, -big, x_cut + 0.001, big)
        bridge = db.Region()
        for p in edge.each():
            b = p.bbox().to_dtype(c.dbu)
            bridge += c.box(x_cut, b.bottom, x_cut + dx, b.top)
        c.layers[key] = (left + right + bridge).merged()
    for key, ts in c.texts.items():
        for t in ts:
            if t.trans.disp.x * c.dbu > x_cut:
                t.trans = db.Trans(t.trans.disp.x + round(dx / c.dbu), t.trans.disp.y)


def script_copy(gds, out):
    """A klayout.db submission script that reads `gds` (reading is allowed) and writes it,
    unchanged, as its GDS in its own folder."""
    src = ("import sys\nimport klayout.db as db\nly = db.Layout()\n"
           f"ly.read({str(gds)!r})\nly.write(sys.argv[1])\n")
    p = Path(out) / "submission.py"
    p.write_text(src)
    return p


def cut_metal2_straps(gds, name, path):
    """Every Metal2 strap cut across its middle (0.30 um gap, each half keeps its via), so
    the nets the straps carry between the N and P halves fall apart."""
    c = Cell(gds, name)
    straps = [p.bbox().to_dtype(c.dbu) for p in c.r("Metal2").merged().each()]
    assert straps, f"{name} has no Metal2 strap"
    for b in straps:
        ym = round((b.bottom + b.top) / 2, 2)
        c.cut("Metal2", b.left - 0.01, ym - 0.15, b.right + 0.01, ym + 0.15)
    return c.write(path)


def cut_metal1_at_middle(gds, name, path, gap=0.30):
    """Every Metal1 shape crossing the row's middle (between the N and P halves) cut across
    it (a `gap` um band), so the nets joined there through Metal1 fall apart. For cells whose
    N-P connections run on Metal1 only (generator v2, issue 12), in place of the Metal2 straps."""
    c = Cell(gds, name)
    ym = T.HEIGHT / 2
    m1 = c.r("Metal1").merged()
    crossing = m1 & c.box(-1, ym - gap / 2, 1000, ym + gap / 2)
    assert not crossing.is_empty(), f"{name} has no Metal1 across its middle"
    c.cut("Metal1", -1, ym - gap / 2, 1000, ym + gap / 2)
    return c.write(path)
