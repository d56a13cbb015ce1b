"""Open nets: every Metal2 strap of the cell cut across its middle (0.30 um gap, each half
keeps its via), so the nets the straps carry between the N and P halves fall apart."""
import damage

CELL = "olk_dom_and2_k"


def make(ref, out):
    c = damage.Cell(ref[CELL]["gds"], CELL)
    straps = [p.bbox().to_dtype(c.dbu) for p in c.r("Metal2").merged().each()]
    assert straps, "the reference has no Metal2 strap"
    for b in straps:
        ym = round((b.bottom + b.top) / 2, 2)
        c.cut("Metal2", b.left - 0.01, ym - 0.15, b.right + 0.01, ym + 0.15)
    return c.write(out / "submission.gds")
