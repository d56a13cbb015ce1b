"""Block-router access of a cell, as OpenROAD sees it with the kit's tech LEF.

For any cell GDS (ours or the kit's) this measures, from the drawn shapes alone:

- per signal pin (a Metal1 pin shape under a label; the rails VDD/VSS excluded) its on-track
  Via1 access points: a Metal2 track x (vertical tracks) and a Metal1 track y (horizontal
  tracks) where one of the tech LEF's single-cut DEFAULT Via1 definitions fits: its Metal1
  enclosure lies inside the pin, no other Metal1 polygon is within M1.b of that enclosure, no
  Metal2 of another net touches or comes within M2.b of its Metal2 enclosure, and no other Via1
  cut is within V1.b of its cut. That is what a router tries at a pin: each default via, in turn.
  A pin where no via's Metal1 enclosure fits anywhere, on track or off, is flagged narrow.
- Metal2 blockage: of the Metal2 tracks x = offset + k*pitch with the cell's boundary
  left <= x <= right, the fraction on which a wire of the LEF's Metal2 width, over the row height,
  comes within M2.b of (or touches) the cell's own Metal2; and the fraction of the cell area
  covered by Metal2.

Tracks, widths and via shapes come from the tech LEF (olkeep/techlef.py); spacing rules from
template.py. Cell coordinates are taken as die coordinates: rows and sites sit on the tracks'
grid (3.78 = 9 x 0.42, sites of 0.48), so a cell's tracks are the same wherever it is placed.

    python -m olkeep.access <gds> [cell...]     one line per cell, one per pin
    python -m olkeep.access --report            reports/access.md: reference cells and kit baselines
"""
import argparse
import math
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from . import kit
from . import template as T
from . import techlef

ROOT = Path(__file__).resolve().parents[1]
REPORT = ROOT / "reports" / "access.md"
LABS = ("lab1", "lab2", "lab3", "lab4", "lab5", "lab6")
KIT_BASELINES = ("sg13g2_inv_1", "sg13g2_and2_1", "sg13g2_or4_1", "sg13g2_xor2_1", "sg13g2_mux2_1",
                 "sg13g2_dfrbp_1", "sg13g2_dlhq_1")
RAILS = set(T.RAIL_NETS.values())
BLOCKAGE_AIM = 0.20      # issue 12: no cell blocks more than 20 % of the Metal2 tracks over it


@dataclass
class Pin:
    name: str
    points: list = field(default_factory=list)   # [(x, y, via name)] um, first fitting via
    narrow: bool = False                          # no via's Metal1 enclosure fits anywhere


@dataclass
class Access:
    cell: str
    width: float
    pins: list = field(default_factory=list)
    tracks: int = 0              # Metal2 tracks over the cell
    blocked: int = 0             # of those, blocked by the cell's own Metal2
    metal2_area: float = 0.0     # fraction of the cell area covered by Metal2

    @property
    def blockage(self):
        return self.blocked / self.tracks if self.tracks else 0.0

    @property
    def unreachable(self):
        return [p.name for p in self.pins if not p.points]

    @property
    def points(self):
        return sum(len(p.points) for p in self.pins)


# ---------------------------------------------------------------- geometry helpers
def _region(layout, cell, *names):
    r = db.Region()
    for n in names:
        li = layout.find_layer(*T.LAYERS[n])
        if li is not None:
            r.insert(db.Region(cell.begin_shapes_rec(li)))
    return r.merged()


def _labels(layout, cell):
    """[(text, Point dbu)] of the Metal1 labels."""
    li = layout.find_layer(*T.LAYERS["Metal1.text"])
    out = []
    if li is None:
        return out
    it = cell.begin_shapes_rec(li)
    while not it.at_end():
        s = it.shape()
        if s.is_text():
            t = it.trans() * s.text
            out.append((s.text_string, t.trans.disp.to_p()))
        it.next()
    return out


def _near(a, b, d):
    """a touches, overlaps or comes closer than d (dbu, Euclidean) to b."""
    if a.is_empty() or b.is_empty():
        return False
    return not a.interacting(b).is_empty() or \
        not a.separation_check(b, d, False, db.Region.Euclidian).is_empty()


def _box(cx, cy, rect, dbu):
    x1, y1, x2, y2 = (round(v / dbu) for v in rect)
    return db.Region(db.Box(cx + x1, cy + y1, cx + x2, cy + y2))


def _grid(lo, hi, tr, dbu):
    """Track positions (dbu) of tracks tr between lo and hi (dbu), both included."""
    p, o = round(tr.pitch / dbu), round(tr.offset / dbu)
    return range(o + math.ceil((lo - o) / p) * p, hi + 1, p)


# ---------------------------------------------------------------- the measure
def _via_fits(via, cx, cy, pin, m1_other, m2_other, v1_other, dbu):
    """The via's Metal1 enclosure in the pin, clear of other Metal1, Metal2 and Via1 cuts."""
    m1 = _box(cx, cy, via.rects["Metal1"][0], dbu)
    if not (m1 - pin).is_empty():
        return False
    if _near(m1, m1_other, round(T.M1_S / dbu)):
        return False
    if _near(_box(cx, cy, via.rects["Metal2"][0], dbu), m2_other, round(T.M2_S / dbu)):
        return False
    cut = _box(cx, cy, via.rects["Via1"][0], dbu)
    return not _near(cut, v1_other - cut, round(T.V1_S / dbu))


def _pin_access(name, pin, m1, m2, v1, vias, dbu):
    """Pin with its on-track points; pin is the pin's merged Metal1 pin shape (dbu)."""
    m1_own = m1.interacting(pin)
    v1_own = v1.interacting(m1_own)
    m2_other = m2 - m2.interacting(v1_own)
    m1_other = m1 - m1_own
    tx, ty = techlef.tracks("Metal2"), techlef.tracks("Metal1")
    b = pin.bbox()
    out = Pin(name)
    centres = {v.name: _centres(pin, v.rects["Metal1"][0], dbu) for v in vias}
    for x in _grid(b.left, b.right, tx, dbu):
        for y in _grid(b.bottom, b.top, ty, dbu):
            for via in vias:
                near = any(c.inside(db.Point(x, y)) for c in centres[via.name])
                if near and _via_fits(via, x, y, pin, m1_other, m2_other, v1, dbu):
                    out.points.append((round(x * dbu, 3), round(y * dbu, 3), via.name))
                    break
    out.narrow = not any(centres.values())
    return out


def _centres(pin, rect, dbu):
    """[Polygon] holding every centre at which a box of this size fits in the pin, give or take
    one dbu: the pin eroded by half the box's sides less one unit (an exact erosion leaves only a
    degenerate line where the box fits exactly, which the region drops). A prefilter and the
    narrow-pin test; _via_fits decides exactly."""
    x1, y1, x2, y2 = (round(v / dbu) for v in rect)
    hx, hy = (x2 - x1) // 2, (y2 - y1) // 2
    return list(pin.sized(-(hx - 1), -(hy - 1), 2).each())


def measure(layout, cell) -> Access:
    dbu = layout.dbu
    m1 = _region(layout, cell, "Metal1", "Metal1.pin")
    pins = _region(layout, cell, "Metal1.pin")
    m2 = _region(layout, cell, "Metal2", "Metal2.pin")
    v1 = _region(layout, cell, "Via1")
    bnd = _region(layout, cell, "prBoundary").bbox()
    if bnd.empty():
        bnd = cell.bbox()
    vias = techlef.default_vias("Metal1", "Via1", "Metal2")
    by_net = {}
    for text, p in _labels(layout, cell):
        if text in RAILS:
            continue
        probe = db.Region(db.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1))
        shape = pins.interacting(probe)
        if shape.is_empty():      # a label on drawn Metal1 without a pin shape
            shape = m1.interacting(probe)
        by_net.setdefault(text, db.Region()).insert(shape)
    acc = Access(cell.name, round(bnd.width() * dbu, 3))
    acc.pins = [_pin_access(n, r.merged(), m1, m2, v1, vias, dbu) for n, r in sorted(by_net.items())]
    _blockage(acc, m2, bnd, dbu)
    return acc


def _blockage(acc, m2, bnd, dbu):
    tr = techlef.tracks("Metal2")
    hw = round(tr.width / dbu / 2)
    xs = list(_grid(bnd.left, bnd.right, tr, dbu))
    acc.tracks = len(xs)
    acc.blocked = sum(_near(db.Region(db.Box(x - hw, bnd.bottom, x + hw, bnd.top)), m2,
                            round(T.M2_S / dbu)) for x in xs)
    acc.metal2_area = (m2 & db.Region(bnd)).area() / bnd.area() if bnd.area() else 0.0


def measure_gds(gds, cells=None):
    """[Access] for the named cells of a GDS (default: its top cells)."""
    ly = db.Layout()
    ly.read(str(gds))
    names = cells or [c.name for c in ly.top_cells()]
    out = []
    for n in names:
        c = ly.cell(n)
        if c is None:
            raise KeyError(f"{n} not in {gds}")
        out.append(measure(ly, c))
    return out


def kit_baselines(names=KIT_BASELINES):
    return measure_gds(kit.stdcell_gds(), list(names))


# ---------------------------------------------------------------- CLI and report
def describe(a: Access):
    lines = [f"{a.cell}: {a.width:.2f} um, {len(a.pins)} signal pins, {a.points} on-track points, "
             f"unreachable {len(a.unreachable)}, Metal2 {100 * a.metal2_area:.1f} % of area, "
             f"blocks {a.blocked}/{a.tracks} Metal2 tracks ({100 * a.blockage:.0f} %)"]
    for p in a.pins:
        pts = " ".join(f"({x:g},{y:g})" for x, y, _ in p.points)
        lines.append(f"  {p.name}: {len(p.points)}{' NARROW' if p.narrow else ''} {pts}")
    return "\n".join(lines)


def reference_cells():
    """{lab: {cell: Access or error text}} of every reference cell, built (cached) by build_lab."""
    from .build import build_lab
    out = {}
    for lab in LABS:
        out[lab] = {}
        for name, r in build_lab(lab).items():
            out[lab][name] = r["error"] if "error" in r else measure_gds(r["gds"], [name])[0]
    return out


def _row(lab, a):
    pins = ", ".join(f"{p.name} {len(p.points)}{'*' if p.narrow else ''}" for p in a.pins)
    return (f"| {lab} | {a.cell} | {a.width / T.SITE:.0f} | {len(a.pins)} | {a.points} | "
            f"{len(a.unreachable)} | {sum(p.narrow for p in a.pins)} | {100 * a.metal2_area:.1f} | "
            f"{a.blocked}/{a.tracks} ({100 * a.blockage:.0f} %) | {pins} |")


def _totals(label, accs):
    pins = [p for a in accs for p in a.pins]
    return (f"- {label}: {len(accs)} cells, {len(pins)} signal pins, "
            f"{sum(len(p.points) for p in pins)} on-track points, "
            f"{sum(not p.points for p in pins)} pins with none, {sum(p.narrow for p in pins)} narrow, "
            f"{sum(len(p.points) >= 2 for p in pins)} with two or more; "
            f"{sum(a.metal2_area > 0 for a in accs)} use Metal2; "
            f"{sum(a.blockage > BLOCKAGE_AIM for a in accs)} block more than "
            f"{100 * BLOCKAGE_AIM:.0f} % of the Metal2 tracks")


def write_report(path=REPORT):
    t = time.time()
    ours = reference_cells()
    kits = kit_baselines()
    head = ("| lab | cell | sites | signal pins | on-track points | pins with none | narrow pins | "
            "Metal2 % area | Metal2 tracks blocked | points per pin (* narrow) |\n"
            "|---|---|---|---|---|---|---|---|---|---|")
    built = [(lab, a) for lab, cs in ours.items() for a in cs.values() if isinstance(a, Access)]
    failed = [(lab, n, e) for lab, cs in ours.items() for n, e in cs.items() if isinstance(e, str)]
    m1, m2 = techlef.tracks("Metal1"), techlef.tracks("Metal2")
    vias = ", ".join(v.name for v in techlef.default_vias("Metal1", "Via1", "Metal2"))
    text = [
        "# Block-router access of the reference cells",
        "",
        "Measured by `python -m olkeep.access --report` (olkeep/access.py) on the built reference",
        "cells (`olkeep.build.build_lab`, labs 1-6) and, as baselines only, on kit cells read from",
        "the kit GDS. From the kit tech LEF: Metal2 tracks "
        f"{m2.direction.lower()}, pitch {m2.pitch}, offset {m2.offset}, width {m2.width}; Metal1 tracks "
        f"{m1.direction.lower()}, pitch {m1.pitch}, offset {m1.offset}; candidate vias: the single-cut "
        f"DEFAULT Via1 definitions ({vias}).",
        "",
        "An on-track access point is a (Metal2 track x, Metal1 track y) where one of those vias has its",
        f"Metal1 enclosure inside the pin shape, no other Metal1 within M1.b ({T.M1_S}), no Metal2 of another",
        f"net within M2.b ({T.M2_S}) of its Metal2 enclosure and no other Via1 within V1.b ({T.V1_S}).",
        "A narrow pin fits no via's Metal1 enclosure anywhere. A Metal2 track over the cell",
        f"(boundary edges included) is blocked when a {m2.width} um wire on it, over the row height, comes",
        f"within M2.b of the cell's Metal2. Aims (issue 12): every signal pin at least one point, most two;",
        f"no Metal2 in lab 1 and lab 2 cells; no cell blocks more than {100 * BLOCKAGE_AIM:.0f} % of its tracks.",
        "",
        "## Totals",
        "",
        _totals("reference cells (built)", [a for _, a in built]),
        _totals("kit baselines", kits),
        _totals("lab 1 and 2 references", [a for lab, a in built if lab in ("lab1", "lab2")]),
        "",
        "## Reference cells",
        "",
        head,
        *[_row(lab, a) for lab, a in built],
        "",
        "Not built (no layout to measure): " + (", ".join(f"{n} ({lab}, {e.split(' for nets')[0]})"
                                                          for lab, n, e in failed)
                                               or "none") + ".",
        "",
        "## Kit cells (baselines, kit GDS)",
        "",
        head,
        *[_row("kit", a) for a in kits],
        "",
    ]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(text))
    print(f"[stage] access report: {time.time() - t:.1f}s wall -> {path}")
    return ours, kits


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("gds", nargs="?")
    ap.add_argument("cells", nargs="*")
    ap.add_argument("--report", action="store_true", help="write reports/access.md")
    a = ap.parse_args(argv)
    if a.report:
        write_report()
        return 0
    if not a.gds:
        ap.error("give a GDS or --report")
    for acc in measure_gds(a.gds, a.cells or None):
        print(describe(acc))
    return 0


if __name__ == "__main__":
    sys.exit(main())
