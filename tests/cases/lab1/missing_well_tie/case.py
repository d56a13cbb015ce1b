"""The N+ well tie removed (Activ strip and its contacts under VDD): the NWell floats."""
import damage

CELL = "olk_dom_and2_k"


def make(ref, out):
    c = damage.Cell(ref[CELL]["gds"], CELL)
    T = damage.T
    w = c.boundary().width()
    y1, y2 = T.WELLTIE_ACTIV
    c.cut("Activ", -1, y1, w + 1, y2)
    c.cut("Cont", -1, y1, w + 1, y2)
    return c.write(out / "submission.gds")
