"""PNG of a submitted cell beside the reference: klayout.db polygons drawn with matplotlib."""
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

import klayout.db as db  # noqa: E402

from .. import template as T  # noqa: E402

# drawing order and colours (layer names from template.LAYERS)
STYLE = [("NWell", "#c8e6c9", 0.5), ("pSD", "#fff59d", 0.35), ("Activ", "#66bb6a", 0.7),
         ("GatPoly", "#e53935", 0.7), ("Cont", "#212121", 0.9), ("Metal1", "#1e88e5", 0.45),
         ("Via1", "#6a1b9a", 0.9), ("Metal2", "#ab47bc", 0.35), ("prBoundary", None, 1.0)]


def _polys(layout, cell, name):
    li = layout.find_layer(*T.LAYERS[name])
    if li is None:
        return []
    r = db.Region(cell.begin_shapes_rec(li))
    r.merge()
    out = []
    for p in r.each():
        pts = [(q.x * layout.dbu, q.y * layout.dbu) for q in p.to_simple_polygon().each_point()]
        out.append(pts)
    return out


def _labels(layout, cell):
    out = []
    for name in ("Metal1.text", "Metal2.text"):
        li = layout.find_layer(*T.LAYERS[name])
        if li is None:
            continue
        it = cell.begin_shapes_rec(li)
        while not it.at_end():
            s = it.shape()
            if s.is_text():
                d = it.trans().to_itrans(layout.dbu) * s.dtext
                out.append((d.trans.disp.x, d.trans.disp.y, s.text_string))
            it.next()
    return out


def _draw(ax, layout, cell, title):
    for name, colour, alpha in STYLE:
        polys = _polys(layout, cell, name)
        if not polys:
            continue
        if colour is None:
            ax.add_collection(PolyCollection(polys, facecolors="none", edgecolors="black",
                                             linewidths=1.0, linestyles="--"))
        else:
            ax.add_collection(PolyCollection(polys, facecolors=colour, edgecolors=colour,
                                             alpha=alpha, linewidths=0.3))
    for x, y, s in _labels(layout, cell):
        ax.text(x, y, s, fontsize=7, ha="center", va="center", color="black",
                bbox=dict(boxstyle="round,pad=0.1", fc="white", alpha=0.7, lw=0))
    b = cell.dbbox()
    if not b.empty():
        ax.set_xlim(b.left - 0.2, b.right + 0.2)
        ax.set_ylim(b.bottom - 0.2, b.top + 0.2)
    ax.set_aspect("equal")
    ax.set_title(title, fontsize=9)
    ax.tick_params(labelsize=7)


def draw_pair(sub_layout, sub_cell, ref_layout, ref_cell, out_png, sub_title, ref_title):
    """Submitted (left) and reference (right), same scale."""
    fig, axes = plt.subplots(1, 2, figsize=(11, 4.2))
    _draw(axes[0], sub_layout, sub_cell, sub_title)
    if ref_layout is not None and ref_cell is not None:
        _draw(axes[1], ref_layout, ref_cell, ref_title)
    else:
        axes[1].set_axis_off()
        axes[1].set_title(ref_title, fontsize=9)
    lims = [a.get_xlim() for a in axes] + [a.get_ylim() for a in axes]
    span = max(hi - lo for lo, hi in lims)
    for a in axes:
        lo = a.get_xlim()[0]
        a.set_xlim(lo, lo + span)
    fig.tight_layout()
    fig.savefig(out_png, dpi=110)
    plt.close(fig)
    return out_png
