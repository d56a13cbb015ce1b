"""The reference with one avoidable diffusion break: the cell is cut open at a column where
no gate, contact or via lies and the device diffusion stops in at least one row, and widened
there by one site (shapes to the right move, shapes across the cut stretch). The devices and
their connections are unchanged, so DRC and LVS stay clean; only the width is one site over
the proven optimum."""
import damage

CELL = "olk_dom_buf_k"


def _crosses(c, name, x, y1, y2, half=0.0005):
    return not (c.r(name) & c.box(x - half, y1, x + half, y2)).is_empty()


def make(ref, out):
    c = damage.Cell(ref[CELL]["gds"], CELL)
    T = damage.T
    w = c.boundary().width()
    rows = ((T.SUBTIE_ACTIV[1] + 0.01, T.HEIGHT / 2), (T.HEIGHT / 2, T.WELLTIE_ACTIV[0] - 0.01))
    best = None
    for k in range(1, int(round(w / 0.005))):
        x = round(k * 0.005, 3)
        # the same reach as damage.stretch's own refusal (a contact edge 1 nm from the cut)
        if any(_crosses(c, n, x, -1, 5, half=0.001) for n in ("Cont", "Via1")):
            continue
        if any(g.left - 0.01 <= x <= g.right + 0.01 for g in c.gates()):
            continue
        breaks = sum(not _crosses(c, "Activ", x, *r) for r in rows)
        inner = min(x, w - x)          # prefer a break inside the cell, not at its edge
        poly = _crosses(c, "GatPoly", x, -1, 5)
        score = (breaks, not poly, inner)
        if breaks and (best is None or score > best[0]):
            best = (score, x)
    assert best, "no column to widen at"
    damage.stretch(c, best[1], T.SITE)
    return c.write(out / "submission.gds")
