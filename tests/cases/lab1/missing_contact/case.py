"""The only contact of one source/drain diffusion removed: that terminal floats."""
import damage

CELL = "olk_dom_and2_k"


def make(ref, out):
    c = damage.Cell(ref[CELL]["gds"], CELL)
    sd = (c.r("Activ") - c.r("GatPoly")).merged()
    T = damage.T
    for p in sd.each():
        b = p.bbox().to_dtype(c.dbu)
        if b.bottom < T.SUBTIE_ACTIV[1] or b.top > T.WELLTIE_ACTIV[0]:
            continue    # tie strips
        cs = c.r("Cont").interacting(damage.db.Region(p))
        if cs.count() == 1:
            c.layers[T.LAYERS["Cont"]] = c.r("Cont") - cs
            return c.write(out / "submission.gds")
    raise RuntimeError("no diffusion with a single contact")
