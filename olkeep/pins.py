"""Pin access pads for a block router, chosen by the z3 router (issue 12 item 4).

A block router reaches a Metal1 pin through a DEFAULT Via1 at a crossing of the tech LEF's
tracks (Metal2 vertical, Metal1 horizontal). Our Metal1 nodes sit on template.M1_ROWS at the
placement's x, off those tracks, and are too small for a via's Metal1 enclosure. So each
signal pin net may take access pads: a box of a via's Metal1 enclosure (from the tech LEF)
centred on a track crossing inside the cell. In the router's model a pad
- joins its net: it overlaps some Metal1 shape of that net the routing draws, along M1.a or
  more on one axis (a corner overlap would leave a neck below M1.a);
- keeps M1.b from every Metal1 shape of any other net, the rails and other nets' pads;
- leaves no notch and no neck: a shape of its own net it does not join so is at M1.b or
  farther, unless a third shape of the net, joined to the pad, fills the gap between them.
Pads are soft: no clause asks for one, so a placement routes or not as it did without them
and no cell gets wider for them. Once the router has a first routing, Access.settle raises
the number of pins with a pad, then with two, one bounded check at a time (route.ACCESS_RLIMIT,
charged to the cell's work budget), and keeps each count reached; the router's cost then also
charges a pin with no pad (ACCESS_ONE), with fewer than two (ACCESS_TWO), and each pad (one).
"""
from functools import lru_cache

import z3

from . import template as T
from . import techlef
from .geom import box_dist

ACCESS_ONE = 40     # cost of a pin with no pad
ACCESS_TWO = 10     # cost of a pin with fewer than two pads
PAD_COST = 1
HALF_PAD = T.M1_PAD_W / 2, T.M1_PAD_H / 2
HALF_W = T.M1_W / 2


@lru_cache(maxsize=None)
def pad_shapes():
    """Distinct Metal1 enclosures of the tech LEF's single-cut DEFAULT Via1s, as half sizes
    (wide first); the square one is left out (it holds the others)."""
    out = set()
    for v in techlef.default_vias("Metal1", "Via1", "Metal2"):
        x1, y1, x2, y2 = v.rects["Metal1"][0]
        hx, hy = round((x2 - x1) / 2, 3), round((y2 - y1) / 2, 3)
        if hx != hy:
            out.add((hx, hy))
    return sorted(out, reverse=True)


def crossings(width):
    """Track crossings (x, y) whose pads fit in the cell: M1.b/2 from its side edges, M1.b from
    the rails (so a pad never meets the rails or a neighbour cell's Metal1)."""
    tx, ty = techlef.tracks("Metal2"), techlef.tracks("Metal1")
    hx = max(h[0] for h in pad_shapes())
    hy = max(h[1] for h in pad_shapes())
    xs = [round(tx.offset + k * tx.pitch, 3) for k in range(int(width / tx.pitch) + 2)]
    ys = [round(ty.offset + j * ty.pitch, 3) for j in range(int(T.HEIGHT / ty.pitch) + 2)]
    xs = [x for x in xs if x - hx >= T.M1_S / 2 - 1e-9 and x + hx <= width - T.M1_S / 2 + 1e-9]
    ys = [y for y in ys if y - hy >= T.RAIL_VSS[1] + T.M1_S - 1e-9 and y + hy <= T.RAIL_VDD[0] - T.M1_S + 1e-9]
    return [(x, y) for x in xs for y in ys]


def _joint(a, b):
    """a and b overlap along M1.a or more on one axis: their union has no neck below M1.a."""
    ox = min(a[2], b[2]) - max(a[0], b[0])
    oy = min(a[3], b[3]) - max(a[1], b[1])
    return ox > 1e-9 and oy > 1e-9 and max(ox, oy) >= T.M1_W - 1e-9


def _between(a, b):
    """The box between two boxes: their gap on an axis where they are apart, their common
    span where they overlap."""
    xs = sorted((max(a[0], b[0]), min(a[2], b[2])))
    ys = sorted((max(a[1], b[1]), min(a[3], b[3])))
    return xs[0], ys[0], xs[1], ys[1]


def _covers(a, r):
    return a[0] <= r[0] + 1e-9 and a[1] <= r[1] + 1e-9 and a[2] >= r[2] - 1e-9 and a[3] >= r[3] - 1e-9


def metal_shapes(grid):
    """[(net, box, literal)]: every Metal1 shape the router may draw, with the literal that
    draws it (as draw.py draws nodes, joins, wires, strips and rail strips)."""
    from .route import _and
    rows, out = T.M1_ROWS, []
    for (n, (x, r)), b in grid.x.items():
        out.append((n, (x - HALF_PAD[0], rows[r] - HALF_PAD[1], x + HALF_PAD[0], rows[r] + HALF_PAD[1]), b))
    for va, vb in grid.close:
        for n in grid.nets:
            if (n, va) in grid.x and (n, vb) in grid.x:
                y = rows[va[1]]
                out.append((n, (va[0], y - HALF_PAD[1], vb[0], y + HALF_PAD[1]),
                            _and(grid.x[(n, va)], grid.x[(n, vb)])))
    for (n, va, vb), w in grid.wires.items():
        y = rows[va[1]]
        out.append((n, (va[0], y - HALF_PAD[1], vb[0], y + HALF_PAD[1]), w))
    for (n, (x, r)), e in grid.e.items():
        out.append((n, (x - HALF_W, rows[r], x + HALF_W, rows[r + 1]), e))
    bot, top = T.RAIL_NETS["bottom"], T.RAIL_NETS["top"]
    for x, b in grid.rb.items():
        out.append((bot, (x - HALF_W, 0.0, x + HALF_W, rows[0]), b))
    for x, b in grid.rt.items():
        out.append((top, (x - HALF_W, rows[-1], x + HALF_W, T.HEIGHT), b))
    return out


class Access:
    """The pad choices of one routing model: candidates, their clauses and their cost."""

    def __init__(self, grid, pins):
        self.nets = sorted(n for n in set(pins) & set(grid.nets) if n not in T.RAIL_NETS.values())
        self.cands = []          # (net, box, Bool)
        self.nots = {}           # literal id -> its negation, built once
        self.cost = []

    def add(self, s, grid):
        shapes = metal_shapes(grid)
        hx, hy = max(h[0] for h in pad_shapes()), max(h[1] for h in pad_shapes())
        for x, y in crossings(grid.g.width):
            reach = (x - hx, y - hy, x + hx, y + hy)
            near = [t for t in shapes if box_dist(reach, t[1]) < T.M1_S - 1e-9]
            for n in self.nets:
                for h in pad_shapes():
                    self._pad(s, n, x, y, h, near)
        for i, (n, a, p) in enumerate(self.cands):
            for m, b, q in self.cands[i + 1:]:
                if box_dist(a, b) < T.M1_S - 1e-9:   # one pad per crossing, M1.b between pads
                    s.add(z3.Or(self._not(p), self._not(q)))
        self.want = {}           # (net, k) -> literal: net has k pads or more
        for n in self.nets:
            mine = [p for m, _, p in self.cands if m == n]
            for k in (1, 2):
                self.want[(n, k)] = z3.AtLeast(*mine, k) if len(mine) >= k else z3.BoolVal(False)
            self.cost.append((z3.Not(self.want[(n, 1)]), ACCESS_ONE))
            self.cost.append((z3.Not(self.want[(n, 2)]), ACCESS_TWO))
            self.cost += [(p, PAD_COST) for p in mine]
        return self

    def _pad(self, s, n, x, y, half, near):
        """Net n's pad of this size at (x, y), with its clauses, unless it can join none of n's
        shapes. near: the shapes within M1.b of any pad at (x, y)."""
        box = (round(x - half[0], 3), round(y - half[1], 3), round(x + half[0], 3), round(y + half[1], 3))
        from .route import _or    # the router's fast n-ary Or (route imports this module)
        joins = [b for m, sb, b in near if m == n and _joint(box, sb)]
        if not joins:
            return
        p = z3.Bool(f"acc_{n}_{x}_{y}_{half[0]}")
        notp = z3.Not(p)
        s.add(_or([notp] + joins))
        for m, sb, b in near:
            if box_dist(box, sb) >= T.M1_S - 1e-9 or (m == n and _joint(box, sb)):
                continue
            gap = _between(box, sb)
            fill = [c for mm, cb, c in near if m == n == mm and _joint(cb, box) and _covers(cb, gap)]
            s.add(_or([notp, self._not(b)] + fill))
        self.cands.append((n, box, p))

    def _not(self, b):
        k = b.get_id()
        if k not in self.nots:
            self.nots[k] = z3.Not(b)
        return self.nots[k]

    def settle(self, s, check, model):
        """After the first routing: raise the number of pins with a pad, then of pins with
        two, one bounded check at a time (check(s): the router's check under the work
        budget); each count reached is kept as a hard constraint. Returns the last model."""
        for k in (1, 2):
            lits = [self.want[(n, k)] for n in self.nets if not z3.is_false(self.want[(n, k)])]
            have = self._count(model, lits)
            while have < len(lits):
                s.push()
                s.add(z3.PbGe([(w, 1) for w in lits], have + 1))
                got = s.model() if check(s) == z3.sat else None
                s.pop()
                if got is None:
                    break
                model, have = got, self._count(got, lits)
            if lits and have:
                s.add(z3.PbGe([(w, 1) for w in lits], have))
        return model

    @staticmethod
    def _count(model, lits):
        return sum(z3.is_true(model.eval(w, model_completion=True)) for w in lits)

    def read(self, m):
        """{net: [box]} of the pads the model draws."""
        out = {}
        for n, box, p in self.cands:
            if z3.is_true(m.eval(p, model_completion=True)):
                out.setdefault(n, []).append(box)
        return out


def score(routing, pins):
    """(-pins without a pad, pins with two or more): larger is better."""
    got = [len(routing.access.get(n, [])) for n in pins if n not in T.RAIL_NETS.values()]
    return -sum(k == 0 for k in got), sum(k >= 2 for k in got)


def check(access, shapes):
    """Independent re-check on the drawn Metal1 ({net: [box]} without the pads): every pad
    joins its net's Metal1 (along M1.a) and keeps M1.b from other nets' Metal1 and pads."""
    for n, pads in access.items():
        for box in pads:
            if not any(_joint(box, b) for b in shapes.get(n, [])):
                raise ValueError(f"access pad {box} of {n} joins none of its Metal1")
            for m, bs in list(shapes.items()) + [(k, v) for k, v in access.items() if k != n]:
                if m != n and any(box_dist(box, b) < T.M1_S - 1e-9 for b in bs):
                    raise ValueError(f"access pad {box} of {n} is within M1.b of {m}")
    return True
