"""Footed domino AND3 with CLK and data input C swapped (the pin labels trade places)."""
import damage

CELL = "olk_dom_and3_k"


def make(ref, out):
    c = damage.Cell(ref[CELL]["gds"], CELL)
    (xc, yc), (xk, yk) = c.label("C"), c.label("CLK")
    c.move_label("C", xk, yk)
    c.move_label("CLK", xc, yc)
    return c.write(out / "submission.gds")
