"""Open nets: every Metal2 strap of the cell cut across its middle (0.30 um gap, each half
keeps its via), so the nets the straps carry between the N and P halves fall apart."""
import damage

CELL = "olk_dom_and2_k"


def make(ref, out):
    return damage.cut_metal2_straps(ref[CELL]["gds"], CELL, out / "submission.gds")
