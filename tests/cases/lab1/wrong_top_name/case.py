"""The reference under a top-cell name that is not a lab cell."""
import damage

CELL = "olk_dom_and2_k"


def make(ref, out):
    c = damage.Cell(ref[CELL]["gds"], CELL)
    return c.write(out / "submission.gds", name="my_and2")
