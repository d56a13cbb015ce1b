"""VDD rail (Metal1 and its pin) 0.36 um wide instead of the kit's 0.44 um: its top edge cut
back by 0.08 um (the bottom edge is where the cell's VDD straps join it)."""
import damage

CELL = "olk_dom_and2_k"


def make(ref, out):
    c = damage.Cell(ref[CELL]["gds"], CELL)
    T = damage.T
    w = c.boundary().width()
    y1, y2 = T.RAIL_VDD
    for name in ("Metal1", "Metal1.pin"):
        c.cut(name, -1, y2 - 0.08, w + 1, y2 + 0.01)
    return c.write(out / "submission.gds")
