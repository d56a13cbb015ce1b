"""A Metal1 bridge shorting two input nets of the reference (A and B if they can be bridged,
else A or B with CLK), where they face each other closest and the bridge keeps every Metal1
rule: the fault is a short only LVS can see."""
import damage

CELL = "olk_dom_and2_k"
PAIRS = (("A", "B"), ("A", "CLK"), ("B", "CLK"))


def bridge(c, m1, a, b):
    """The closest DRC-clean rectangle joining facing edges of a and b, or None."""
    db, T = damage.db, damage.T
    pairs = a.separation_check(b, round(2.0 / c.dbu), False, db.Metrics.Projection)
    best = None
    for e in pairs.each():
        if min(e.first.length(), e.second.length()) * c.dbu < T.M1_W - 1e-9:
            continue      # narrower than a Metal1 wire
        r = db.Region(e.bbox())
        new = (m1 + r).merged()
        if not (new.space_check(round(T.M1_S / c.dbu)).is_empty()
                and new.width_check(round(T.M1_W / c.dbu)).is_empty()):
            continue      # the bridge would break a Metal1 rule (notch, spacing to a third net)
        key = (e.distance(), str(e.bbox()))   # ties broken by position: same case every run
        if best is None or key < best[0]:
            best = (key, r)
    return best and best[1]


def make(ref, out):
    c = damage.Cell(ref[CELL]["gds"], CELL)
    m1 = c.r("Metal1").merged()

    def shape(net):
        x, y = c.label(net)
        return m1.interacting(c.box(x - 0.001, y - 0.001, x + 0.001, y + 0.001))
    for n1, n2 in PAIRS:
        a, b = shape(n1), shape(n2)
        assert not a.is_empty() and not b.is_empty() and (a & b).is_empty()
        r = bridge(c, m1, a, b)
        if r is not None:
            c.layers[damage.T.LAYERS["Metal1"]] = c.r("Metal1") + r
            return c.write(out / "submission.gds")
    raise AssertionError(f"no DRC-clean Metal1 bridge between any of {PAIRS}")
