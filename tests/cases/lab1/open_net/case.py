"""Open nets: the wires that join the N and P halves cut across the row's middle: every
Metal2 strap (0.30 um gap, each half keeps its via) where the cell has Metal2, else every
Metal1 shape crossing the middle (a 0.30 um band), so the nets they carry fall apart."""
import damage

CELL = "olk_dom_and2_k"


def make(ref, out):
    c = damage.Cell(ref[CELL]["gds"], CELL)
    if c.r("Metal2").is_empty():
        return damage.cut_metal1_at_middle(ref[CELL]["gds"], CELL, out / "submission.gds")
    return damage.cut_metal2_straps(ref[CELL]["gds"], CELL, out / "submission.gds")
