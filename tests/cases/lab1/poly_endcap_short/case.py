"""One gate's poly end cap below Activ cut from 0.18 um to 0.08 um (rule Gat.c)."""
import damage

CELL = "olk_dom_and2_k"


def make(ref, out):
    c = damage.Cell(ref[CELL]["gds"], CELL)
    g = [g for g in c.gates() if g.top < damage.T.HEIGHT / 2][0]
    c.cut("GatPoly", g.left - 0.01, g.bottom - 1.0, g.right + 0.01, g.bottom - 0.08)
    return c.write(out / "submission.gds")
