"""Keeper drain disconnected: the keeper's (series stack's) Activ is cut from the dyn diffusion it shares
with the precharge device, leaving the keeper drain a floating stub. The cut is narrower than
Act.b (the optimal placement leaves no room for a clean one), so DRC flags it as well, and
LVS sees the keeper's drain off dyn. The course requires it to fail the 125 C hold test."""
import damage

CELL = "olk_dom_and2_k"
KEEPER_W = 0.30      # MPK W in the lab CDL


def make(ref, out):
    c = damage.Cell(ref[CELL]["gds"], CELL)
    rail_y = damage.T.RAIL_VDD[0]
    keeper = sorted((g for g in c.gates()
                     if abs(g.height() - KEEPER_W) < 1e-3 and g.bottom > damage.T.HEIGHT / 2),
                    key=lambda g: g.left)
    assert keeper, "no keeper gate found"
    m1 = c.r("Metal1").merged()
    m2all = c.r("Metal2").merged()
    sd = (c.r("Activ") - c.r("GatPoly")).merged()
    conts = [p.bbox().to_dtype(c.dbu) for p in c.r("Cont").each()]

    def to_vdd(g, side):
        # the nearest contact beside gate g on that side, in the keeper's y band
        cs = [b for b in conts if g.bottom - 0.2 < b.center().y < g.top + 0.2 and
              (b.right <= g.left if side < 0 else b.left >= g.right)]
        b = min(cs, key=lambda b: abs(b.center().x - g.center().x))
        net = m1.interacting(c.box(b.left, b.bottom, b.right, b.top))
        for _ in range(6):    # follow Metal1 - Via1 - Metal2, and Metal1 - Cont - diffusion
            m2 = m2all.interacting(c.r("Via1").interacting(net))
            d = sd.interacting(c.r("Cont").interacting(net))
            net = (m1.interacting(c.r("Via1").interacting(m2))
                   + m1.interacting(c.r("Cont").interacting(d)) + net).merged()
        return c.bbox(net).top >= rail_y
    # the keeper (one device or a series stack) runs from dyn to VDD: its drain is the outer
    # side of the stack that is not VDD
    first, last = keeper[0], keeper[-1]
    drain = -1 if not to_vdd(first, -1) else +1
    assert to_vdd(last if drain < 0 else first, -drain), "neither end of the keeper is VDD"
    g = first if drain < 0 else last
    x = g.left - 0.07 if drain < 0 else g.right + 0.05
    c.cut("Activ", x, g.bottom - 0.5, x + 0.02, g.top)
    return c.write(out / "submission.gds")
