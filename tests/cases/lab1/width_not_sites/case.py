"""Cell widened by 0.1 um at its right edge (boundary, rails, ties, implants stretched):
3.94 um is not a whole number of 0.48 um sites."""
import damage

CELL = "olk_dom_and2_k"


def make(ref, out):
    c = damage.Cell(ref[CELL]["gds"], CELL)
    w = c.boundary().width()
    damage.stretch(c, w - 0.05, 0.10)
    return c.write(out / "submission.gds")
