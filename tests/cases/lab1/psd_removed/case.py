"""Every pSD shape removed: no substrate tie anywhere in the cell. LU.b reaches 20 um, so
only a check that sees the cell truly alone catches it (the issue-10 hole: with 6 um
between arrangements, the neighbours' ties satisfied LU.b for the "alone" copy)."""
import damage

CELL = "olk_dom_and2_k"


def make(ref, out):
    c = damage.Cell(ref[CELL]["gds"], CELL)
    c.layers.pop(damage.T.LAYERS["pSD"], None)
    return c.write(out / "submission.gds")
