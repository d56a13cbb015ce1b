"""A Metal1 bridge between the shapes of input pins A and B, where they come closest."""
import damage

CELL = "olk_dom_and2_k"


def make(ref, out):
    c = damage.Cell(ref[CELL]["gds"], CELL)
    m1 = c.r("Metal1").merged()

    def shape(net):
        x, y = c.label(net)
        return m1.interacting(c.box(x - 0.001, y - 0.001, x + 0.001, y + 0.001))
    a, b = shape("A"), shape("B")
    assert not a.is_empty() and not b.is_empty() and (a & b).is_empty()
    pairs = a.separation_check(b, round(2.0 / c.dbu))
    ep = min(pairs.each(), key=lambda e: e.distance())
    c.layers[damage.T.LAYERS["Metal1"]] = c.r("Metal1") + damage.db.Region(ep.polygon(0))
    return c.write(out / "submission.gds")
