"""Pin label B misnamed as IN_B."""
import damage

CELL = "olk_dom_and2_k"


def make(ref, out):
    c = damage.Cell(ref[CELL]["gds"], CELL)
    c.label("B")
    c.relabel(lambda s: "IN_B" if s == "B" else s)
    return c.write(out / "submission.gds")
