"""Second routing stage: poly + Metal1 as in route.py, plus short vertical Metal2 wires.

Used only for a placement that route.route (Metal1 only) refuses, in labs that allow Metal2.
Metal2 runs vertically in columns: the kit tech LEF's Metal2 tracks inside the cell
(template.M2_TRACK_PITCH / _OFFSET, tested against the LEF; route.py's grid gains a Metal1
node there on every row) and every other Metal1 node x (off_track). One net per column;
columns nearer than M2_REACH are never both used. A wire is the span of its Via1s in that
column, two rows at least (M2.d). Each Metal2 track a wire comes within M2.b of costs
TRACK_COST, so wires go on the tracks where they can and stay few (issue 12: a block router
needs the tracks over the cell; olkeep/access.py measures the blockage).

A via sits on a Metal1 node or on a strip between two rows:
- on a node its Metal1 pad is V1_M1_PAD (0.29 x 0.21, endcaps left and right). In its own
  row it reaches VIA_CLOSE: nodes nearer than route.py's M1_CLOSE are one net (route.py's
  rule); between M1_CLOSE and VIA_CLOSE a node of another net is refused and one of the same
  net is joined. On the next rows a node nearer than via_diag() (in x) would face the pad
  across less than M1.b, so it is allowed only with the strip at the via's x, drawn as wide
  as the pad (no notch); that widened strip keeps WIDE_STRIP_CLOSE to every other strip;
- on a strip the strip is drawn V1_M1_PAD_V[0] wide and holds the via's enclosure.
V1.b: two vias of one column stay V1 + V1_S apart (centres); of two columns, M2_REACH.
"""
import math

import z3

from . import geom as GM
from . import route as RT
from . import template as T

TRACK_COST = 40       # a Metal2 track blocked for the block router: dear
VIA_COST = 3
PAD_HW, PAD_HH = T.V1_M1_PAD[0] / 2, T.V1_M1_PAD[1] / 2        # a via on a node: 0.29 x 0.21
M2_SPAN = T.M2_AREA / T.M2_W - T.V1_M2_PAD[1]          # 0.43: via centres a wire spans at least
M2_REACH = T.M2_W + T.M2_S                            # 0.41: Metal2 wires nearer than this clash
M2_EDGE = T.M2_W / 2 + T.M2_S / 2                     # a column's wire keeps M2.b/2 from the cell edge
WIDE_STRIP_CLOSE = T.V1_M1_PAD[0] + T.M1_S                 # 0.47: a widened strip and any other
VIA_CLOSE = round(PAD_HW + T.M1_PAD_W / 2 + T.M1_S, 4)          # 0.455 (node pads: M1_CLOSE 0.44)


def via_diag(r, ru):
    """Centre distance (x) below which a node pad on row ru faces a via pad on row r across
    less than M1.b (0: never); Euclidean, as the kit deck measures."""
    dy = abs(T.M1_ROWS[ru] - T.M1_ROWS[r]) - PAD_HH - T.M1_PAD_H / 2
    if dy >= T.M1_S - 1e-9:
        return 0.0
    return round(PAD_HW + T.M1_PAD_W / 2 + math.sqrt(T.M1_S ** 2 - max(0.0, dy) ** 2), 4)


def track_xs(width):
    """Metal2 track x inside the cell (the tracks on its two edges are the neighbours' too)."""
    pitch, off = T.M2_TRACK_PITCH, T.M2_TRACK_OFFSET
    out, k = [], 1
    while off + k * pitch < width - 1e-9:
        out.append(T.snap(off + k * pitch))
        k += 1
    return [x for x in out if x - PAD_HW >= T.M1_S / 2 - 1e-9 and x + PAD_HW <= width - T.M1_S / 2 + 1e-9]


class Grid(RT._Grid):
    """route._Grid with Via1 on a Metal1 node or on a strip at a Metal2 column x, and Metal2
    along the column. Columns: the Metal2 tracks inside the cell; with off_track, also every
    Metal1 node x (a wire there blocks the tracks within M2_REACH of it)."""
    off_track = True

    def __init__(self, g, pins):
        self.tx = track_xs(g.width)
        for ri in range(len(T.M1_ROWS)):
            g.xs_nodes[ri] = sorted(set(g.xs_nodes[ri]) | set(self.tx))
        cols = set(self.tx)
        if self.off_track:
            common = set.intersection(*(set(v) for v in g.xs_nodes.values()))
            cols |= {x for x in common if M2_EDGE <= x <= g.width - M2_EDGE}
        self.cols = sorted(cols)
        self.tracks = [T.snap(T.M2_TRACK_OFFSET + k * T.M2_TRACK_PITCH)
                       for k in range(int(round(g.width / T.M2_TRACK_PITCH)) + 1)]
        super().__init__(g, pins)

    def _spots(self, n):
        """Via spots of net n: (x, y, kind, r): on node (x, r), or on the strip (x, r)-(x, r+1)."""
        out = []
        for (x, r) in self.nodes(n):
            if x not in self.cols:
                continue
            if GM.M1_EDGE_MIN - 1e-9 <= x - PAD_HW and x + PAD_HW <= self.g.width - GM.M1_EDGE_MIN + 1e-9:
                out.append((x, T.M1_ROWS[r], "node", r))   # its pad keeps Metal1's edge margin
            if r + 1 < self.R:
                out.append((x, round((T.M1_ROWS[r] + T.M1_ROWS[r + 1]) / 2, 4), "strip", r))
        return out

    def build(self, s, steps):
        # vias first: _reach (called by the base build) links them
        self.v = {(n,) + sp: z3.Bool(f"v_{n}_{sp[0]}_{sp[1]}") for n in self.nets
                  if n not in self.rails for sp in self._spots(n)}
        super().build(s, steps)
        F = z3.BoolVal(False)
        on, at = {}, {}
        for (n, x, y, kind, r), b in list(self.v.items()):
            lit = self.x.get((n, (x, r))) if kind == "node" else self.e.get((n, (x, r)))
            if lit is None:
                s.add(z3.Not(b))
                continue
            s.add(RT._implies(b, lit))
            on.setdefault((n, x), []).append((y, b))
            at.setdefault((x, y), []).append(b)
        self.via_at = {k: RT._or(l) for k, l in at.items()}
        self.on = {}
        for (n, x), lst in on.items():
            t = self.on[(n, x)] = z3.Bool(f"m2_{n}_{x}")
            for y, b in lst:
                s.add(RT._implies(b, t))
                far = [b2 for y2, b2 in lst if abs(y2 - y) >= M2_SPAN - 1e-9]   # M2.d
                s.add(RT._implies(b, RT._or(far) if far else F))
            s.add(RT._implies(t, RT._or([b for _, b in lst])))
        col = {}
        for x in self.cols:
            mine = [t for (n, xx), t in self.on.items() if xx == x]
            if not mine:
                continue
            if len(mine) > 1:
                s.add(z3.AtMost(*mine, 1))   # one net per column
            col[x] = RT._or(mine)
            ys = sorted(y for (xx, y) in self.via_at if xx == x)
            for i, ya in enumerate(ys):
                for yb in ys[i + 1:]:
                    if yb - ya < T.V1 + T.V1_S - 1e-9:   # V1.b
                        s.add(z3.Not(z3.And(self.via_at[(x, ya)], self.via_at[(x, yb)])))
        xs = sorted(col)
        for i, a in enumerate(xs):   # M2.b between columns (whatever their rows)
            for b in xs[i + 1:]:
                if b - a < M2_REACH - 1e-9:
                    s.add(z3.Not(z3.And(col[a], col[b])))
        blocked = [RT._or(near) for t in self.tracks
                   for near in [[c for x, c in col.items() if abs(x - t) < M2_REACH - 1e-9]] if near]
        self.col = col
        self._via_space(s)
        self.cost += [(t, TRACK_COST) for t in blocked]
        self.cost += [(b, VIA_COST) for b in self.v.values()]

    def _strip(self, x, r):
        """Literal: a strip between (x, r) and (x, r + 1), any net."""
        es = [e for (n, v), e in self.e.items() if v == (x, r)]
        return RT._or(es) if es else z3.BoolVal(False)

    def _via_space(self, s):
        """M1.b around a via pad on a node (see the module text)."""
        used, X = self.used, self.x
        self.wide, self.band = {}, []
        nv = {}
        for (n, x, y, kind, r), b in self.v.items():
            if kind == "node":
                nv.setdefault((x, r), []).append(b)
        nv = {k: RT._or(l) for k, l in nv.items()}
        for (x, r), vb in nv.items():
            for (xu, ru) in self.all_nodes:
                if abs(ru - r) == 1 and abs(xu - x) < via_diag(r, ru) - 1e-9:
                    s.add(RT._implies(RT._and(vb, used[(xu, ru)]), self._strip(x, min(r, ru))))
            # the node, and the far end of a strip from it, are as wide as the pad
            self.wide.setdefault((x, r), []).append(vb)
            for rr in (r - 1, r + 1):
                if (x, rr) in used:
                    self.wide.setdefault((x, rr), []).append(RT._and(vb, self._strip(x, min(r, rr))))
        self.wide = {k: RT._or(l) for k, l in self.wide.items()}
        # a widened strip keeps M1.b to every other strip between the same rows
        sv = {}
        for (n, x, y, kind, r), b in self.v.items():
            if kind == "strip":
                sv.setdefault((x, r), []).append(b)
        spots = sorted({v for (n, v) in self.e})
        for (x, r) in spots:
            why = [nv[k] for k in ((x, r), (x, r + 1)) if k in nv] + sv.get((x, r), [])
            if not why:
                continue
            wide = RT._and(self._strip(x, r), RT._or(why))
            for (xo, ro) in spots:
                if ro == r and 0 < abs(xo - x) < WIDE_STRIP_CLOSE - 1e-9:
                    s.add(z3.Not(RT._and(wide, self._strip(xo, r))))
        for (x, r), wb in self.wide.items():
            for xu in self.g.xs_nodes[r]:
                if GM.M1_CLOSE - 1e-9 <= abs(xu - x) < VIA_CLOSE - 1e-9:
                    u = (xu, r)
                    for n in self.nets:
                        if (n, (x, r)) in X:
                            s.add(RT._implies(RT._and(wb, X[(n, (x, r))], used[u]), X.get((n, u), z3.BoolVal(False))))
                    self.band.append(((x, r), u, wb))

    def _more_links(self, n, link):
        rows = {}
        for (nn, x, y, kind, r), b in self.v.items():
            if nn == n:
                rows.setdefault(x, []).append((r, b))
        for x, lst in rows.items():
            for i, (ra, ba) in enumerate(lst):
                for rb, bb in lst[i + 1:]:
                    link(("1", x, ra), ("1", x, rb), RT._and(ba, bb))

    def read(self, m, cell, seconds, stats):
        out = super().read(m, cell, seconds, stats)

        def true(b):
            return z3.is_true(m.eval(b, model_completion=True))
        for v, u, wb in self.band:   # a wide pad and a node within VIA_CLOSE: one net, joined
            if true(wb) and v in out.nodes and u in out.nodes:
                out.joins.add(tuple(sorted((v, u))))
        for (n, x, y, kind, r), b in self.v.items():
            if true(b):
                out.vias.add((x, y))
                for (xx, rr) in out.vedges:
                    if xx == x and (rr == r if kind == "strip" else rr in (r - 1, r)):
                        w = T.V1_M1_PAD_V[0] if kind == "strip" else T.V1_M1_PAD[0]
                        out.wide[(xx, rr)] = max(w, out.wide.get((xx, rr), 0.0))
                out.anchors.append((x, r, y))
                lo, hi = out.m2.get(x, (n, y, y))[1:]
                out.m2[x] = (n, min(lo, y), max(hi, y))
        out.metal2 = len(out.m2)
        stats["metal2_tracks"] = sorted(out.m2)
        return out

    def extra_links(self, routing):
        by = {}
        for (x, r, _) in routing.anchors:
            by.setdefault(x, []).append((x, r))
        return [(a, b) for vs in by.values() for a, b in zip(sorted(vs), sorted(vs)[1:])]


def route(placement, pins, timeout_s=RT.WALL_SAFETY_S, tries=RT.TRIES, effort=None):
    """route.route with the Metal2 grid: for a placement Metal1 alone does not route. It runs
    in a fresh z3 context, as each cell runs in a fresh process (build.py): z3's search
    follows the order its terms were made in, so the Metal1 try before it would otherwise
    change what this stage finds within its resource count."""
    fresh_z3()
    return RT.route(placement, pins, timeout_s=timeout_s, tries=tries, effort=effort, grid_cls=Grid)


def fresh_z3():
    """The next z3 term goes to a new default context (nothing of the old one is reused)."""
    z3.z3._main_ctx = None
