"""NWell bottom edge raised by 0.10 um (still legal inside the cell, but not where a
neighbour's NWell edge is)."""
import damage

CELL = "olk_dom_and2_k"


def make(ref, out):
    c = damage.Cell(ref[CELL]["gds"], CELL)
    T = damage.T
    w = c.boundary().width()
    y = T.NWELL_Y[0]
    c.cut("NWell", -1, y - 0.01, w + 1, y + 0.10)
    return c.write(out / "submission.gds")
