"""z3 router for poly and Metal1 inside the row (Metal1 only: no Via1, no Metal2).

Nodes are Metal1 pads (M1_PAD_W x M1_PAD_H) at (x, row): x from geom (every contacted
diffusion, every gate line, pad offsets), rows template.M1_ROWS. Two pads of one row nearer
than M1_CLOSE touch or clash: both used means one net, joined; farther ones join only through
a drawn wire. Nodes of neighbouring rows keep M1.b whatever their nets and join through a
strip. Poly: each gate part picks one pad candidate from geom (line run + pad + contact);
candidates that would break Gat.b are never both picked. A routed cell is clean by
construction for poly and Metal1 spacing; connectivity is checked again after solving.

Connectivity: reach layers R[t] spread from each net's root (its rail, or the contacts of a
diffusion near the middle of the net, or a gate part) over its Metal1, contacts (joined
through Activ) and gate poly; every used node and every gate part must be reached. All
variables are Boolean (pure SAT for z3), bounded by z3's resource count, never the clock.
"""
import time
from dataclasses import dataclass, field

import z3

from . import geom as GM
from . import pins as PINS
from . import template as T
from .effort import EffortSpent, unlimited, z3_used
from .place import WALL_SAFETY_S, Placement, WallClockError

IMPROVE_STEPS = 10
IMPROVE_RLIMIT = 15_000_000
ACCESS_RLIMIT = 50_000_000    # each check that asks pins.Access for one more pad
MARGIN = {False: 0.8, True: 0.3}   # um a signal / rail net may stray past its terminals
# (reach layers, z3 resource units for the first routing)
TRIES = ((10, 150_000_000), (18, 60_000_000))


def _mk(fn, args):
    ctx = args[0].ctx
    arr = (z3.Ast * len(args))(*[a.as_ast() for a in args])
    return z3.BoolRef(fn(ctx.ref(), len(args), arr), ctx)


def _and(*args):
    return _mk(z3.Z3_mk_and, args) if len(args) > 1 else args[0]


def _or(args):
    return _mk(z3.Z3_mk_or, args) if len(args) > 1 else args[0]


def _implies(a, b):
    return z3.BoolRef(z3.Z3_mk_implies(a.ctx.ref(), a.as_ast(), b.as_ast()), a.ctx)


class RouteError(RuntimeError):
    """The cell cannot be routed; the message names the net."""


@dataclass
class Routing:
    cell: str
    nodes: dict                 # (x, r) -> net
    joins: set                  # {((x1, r), (x2, r))}: same-row Metal1 joined (bar)
    vedges: set                 # {(x, r)}: strip between (x, r) and (x, r+1)
    rail_edges: set             # {(x, "bottom"|"top")}
    pads: list                  # geom.Cand chosen: contact pads and poly bars
    contacts: dict              # (row, k) -> (x, [row indices])
    seconds: float = 0.0
    metal2: int = 0             # Metal2 wires (olkeep/route_m2.py)
    vias: set = field(default_factory=set)      # {(x, y)}: Via1 centres
    m2: dict = field(default_factory=dict)      # track x -> (net, lowest via y, highest via y)
    wide: dict = field(default_factory=dict)    # (x, r) -> width of a strip widened for a via
    anchors: list = field(default_factory=list)  # [(x, r, y)]: each via's Metal1 node and y
    stats: dict = field(default_factory=dict)
    geom: object = None         # the geom.Geometry routed
    access: dict = field(default_factory=dict)   # net -> [Metal1 box]: pads on the LEF tracks (pins.py)


def route(placement: Placement, pins, timeout_s=WALL_SAFETY_S, tries=TRIES, effort=None,
          grid_cls=None) -> Routing:
    """Every z3 check is bounded by its resource count, charged to `effort` (the cell's
    work budget): a try left undecided when the budget is spent is a refusal (RouteError).
    grid_cls: the routing model (_Grid, Metal1 only, unless a caller brings a richer one)."""
    t0 = time.time()
    effort = effort or unlimited()
    try:
        g = GM.build(placement, set(pins))
    except ValueError as e:
        raise RouteError(str(e)) from None
    where, _ = GM.needs_metal(placement, set(pins))
    for n, locs in where.items():
        if n not in g.needs and all(l[0] == "gate" for l in locs):
            raise RouteError(f"net {n}: a gate driven by nothing (not a pin, no diffusion)")
    for q in pins:
        if q not in where:
            raise RouteError(f"pin {q} touches no device")
    for i, (steps, rlimit) in enumerate(tries):
        s = z3.SolverFor("QF_FD")
        grid = (grid_cls or _Grid)(g, set(pins))
        grid.build(s, steps)
        acc = PINS.Access(grid, pins).add(s, grid)
        grid.cost += acc.cost
        try:
            m, stats = _descend(s, grid.cost, placement.cell, grid.nets,
                                timeout_s - (time.time() - t0), rlimit, effort,
                                settle=lambda m: acc.settle(s, lambda q: _check(q, ACCESS_RLIMIT, effort), m))
            break
        except RouteError:
            if i + 1 == len(tries):
                raise
    stats["steps"] = steps
    out = grid.read(m, placement.cell, time.time() - t0, stats)
    out.access = acc.read(m)
    check(g, out, grid.nets, grid.extra_links(out))
    out.geom = g
    return out


class _Grid:
    def __init__(self, g: GM.Geometry, pins):
        self.g, self.p = g, g.p
        self.nets = sorted(g.needs)
        self.rails = {T.RAIL_NETS["bottom"]: "bottom", T.RAIL_NETS["top"]: "top"}
        self.R = len(T.M1_ROWS)
        self.all_nodes = [(x, r) for r in range(self.R) for x in g.xs_nodes[r]]
        # terminals per net: x of its contacts and gate parts
        term = {}
        for (row, k), (x, _) in g.diff.items():
            term.setdefault(self.p.rows[row][k], []).append(x)
        for part in g.parts:
            term.setdefault(part.net, []).append(part.x)
        self.window = {}
        for n in self.nets:
            xs = term.get(n, [])
            if not xs:
                raise RouteError(f"net {n} has no terminal")
            mg = MARGIN[n in self.rails]
            self.window[n] = (min(xs) - mg, max(xs) + mg)

    def nodes(self, net=None):
        for x, r in self.all_nodes:
            if net is None or self.window[net][0] - 1e-9 <= x <= self.window[net][1] + 1e-9:
                yield (x, r)

    def build(self, s, steps):
        B = z3.Bool
        nets, R, g = self.nets, self.R, self.g
        F = z3.BoolVal(False)
        X = self.x = {(n, v): B(f"x_{n}_{v[0]}_{v[1]}") for n in nets for v in self.nodes(n)}
        byn = {}
        for (n, v), b in X.items():
            byn.setdefault(v, []).append((n, b))
        used = self.used = {v: _or([b for _, b in byn[v]]) if v in byn else F for v in self.all_nodes}
        for v, lst in byn.items():
            if len(lst) > 1:
                s.add(z3.AtMost(*[b for _, b in lst], 1))
        # same-row pairs: close ones touch (one net); consecutive far ones may get a wire
        self.close, self.wires = [], {}
        for r in range(R):
            xs = g.xs_nodes[r]
            for i, a in enumerate(xs):
                for b in xs[i + 1:]:
                    if b - a < GM.M1_CLOSE - 1e-9:
                        self.close.append(((a, r), (b, r)))
                    else:
                        if b == xs[i + 1]:
                            for n in nets:
                                if (n, (a, r)) in X and (n, (b, r)) in X:
                                    w = self.wires[(n, (a, r), (b, r))] = B(f"h_{n}_{a}_{b}_{r}")
                                    s.add(_implies(w, _and(X[(n, (a, r))], X[(n, (b, r))])))
                        break
        for va, vb in self.close:
            for n in nets:
                if (n, va) in X:
                    s.add(_implies(X[(n, va)], z3.Or(z3.Not(used[vb]), X.get((n, vb), F))))
                if (n, vb) in X:
                    s.add(_implies(X[(n, vb)], z3.Or(z3.Not(used[va]), X.get((n, va), F))))
        # strips between rows at one x
        E = self.e = {}
        for n in nets:
            for (x, r) in self.nodes(n):
                if r + 1 < R and (n, (x, r + 1)) in X:
                    e = E[(n, (x, r))] = B(f"e_{n}_{x}_{r}")
                    s.add(_implies(e, _and(X[(n, (x, r))], X[(n, (x, r + 1))])))
        ve = self.ve = {}
        for (n, v), e in E.items():
            ve.setdefault(v, []).append(e)
        ve = self.ve = {v: _or(l) for v, l in ve.items()}
        for r in range(R - 1):
            xs = sorted(x for (x, rr) in ve if rr == r)
            for i, a in enumerate(xs):
                for b in xs[i + 1:]:
                    if b - a < GM.STRIP_CLOSE - 1e-9:
                        s.add(z3.Not(z3.And(ve[(a, r)], ve[(b, r)])))
        # rails
        bot, top = T.RAIL_NETS["bottom"], T.RAIL_NETS["top"]
        self.rb = {x: B(f"rb_{x}") for x in g.xs_nodes[0] if (bot, (x, 0)) in X}
        self.rt = {x: B(f"rt_{x}") for x in g.xs_nodes[R - 1] if (top, (x, R - 1)) in X}
        for d, net, r in ((self.rb, bot, 0), (self.rt, top, R - 1)):
            xs = sorted(d)
            for x in xs:
                s.add(_implies(d[x], X[(net, (x, r))]))
            for i, a in enumerate(xs):
                for b in xs[i + 1:]:
                    if b - a < GM.STRIP_CLOSE - 1e-9:
                        s.add(z3.Not(z3.And(d[a], d[b])))
        for net, side in self.rails.items():
            if net in nets:
                d = self.rb if side == "bottom" else self.rt
                if not d:
                    raise RouteError(f"net {net}: no node can reach its rail")
                s.add(_or(list(d.values())))
        # diffusion contacts
        self.c = {}
        for (row, k), (x, rs) in g.diff.items():
            net = self.p.rows[row][k]
            lits = []
            for r in rs:
                if (net, (x, r)) not in X:
                    continue
                c = self.c[(row, k, r)] = B(f"c_{row}_{k}_{r}")
                s.add(_implies(c, X[(net, (x, r))]))
                lits.append(c)
            if not lits:
                raise RouteError(f"net {net}: diffusion at {row}{k} has no usable contact node")
            s.add(_or(lits))
        # poly pads: one per part, conflicting pairs never both
        self.pad = {c.id: B(f"pad_{c.id}") for c in g.cands}
        for part in g.parts:
            mine = [self.pad[c.id] for c in g.cands if c.part == part.id and c.x is not None
                    and (part.net, (c.x, c.row)) in X]
            if len(mine) > 1:
                s.add(z3.AtMost(*mine, 1))
        for c in g.cands:
            if c.x is None:
                continue
            v = (g.parts[c.part].net, (c.x, c.row))
            if v in X:
                s.add(_implies(self.pad[c.id], X[v]))
            else:
                s.add(z3.Not(self.pad[c.id]))
        for a, b in g.conflicts:
            s.add(z3.Not(z3.And(self.pad[a], self.pad[b])))
        for n in nets:   # every net is on Metal1 somewhere (a pin's label, a gate's contact)
            s.add(_or([b for (nn, _), b in X.items() if nn == n]))
        self._area(s)
        self._reach(s, steps)
        cost = [(b, 1) for b in X.values()] + [(b, 1) for b in E.values()]
        cost += [(b, 1) for b in self.wires.values()]
        cost += [(z3.Not(c), 2) for c in self.c.values()]
        self.cost = cost

    def _joined(self, va, vb, n):
        """Literal: nodes va, vb (same row) joined in Metal1 by net n."""
        X, F = self.x, z3.BoolVal(False)
        w = self.wires.get((n, va, vb))
        if w is not None:
            return w
        if (n, va) in self.x and (n, vb) in self.x and abs(va[0] - vb[0]) < GM.M1_CLOSE - 1e-9:
            return _and(X[(n, va)], X[(n, vb)])
        return F

    def _area(self, s):
        """M1.d: each Metal1 piece holds 0.09 um2. Sufficient local rule: a used node has a
        strip or a rail strip, or lies in a row run of two or three joined nodes spanning
        enough, or is joined to a node with a strip."""
        R, F = self.R, z3.BoolVal(False)
        nb = {}
        for va, vb in self.close:
            nb.setdefault(va, []).append(vb)
            nb.setdefault(vb, []).append(va)
        for (n, va, vb) in self.wires:
            nb.setdefault(va, []).append(vb)
            nb.setdefault(vb, []).append(va)

        def grown(n, v):
            x, r = v
            lits = [e for e in (self.e.get((n, (x, r))), self.e.get((n, (x, r - 1)))) if e is not None]
            if r == 0 and x in self.rb and n == T.RAIL_NETS["bottom"]:
                lits.append(self.rb[x])
            if r == R - 1 and x in self.rt and n == T.RAIL_NETS["top"]:
                lits.append(self.rt[x])
            return lits
        need = T.M1_AREA / T.M1_PAD_H - T.M1_PAD_W   # centre span of a row piece holding M1.d

        def span(*vs):
            return max(v[0] for v in vs) - min(v[0] for v in vs) >= need - 1e-9

        def jn(a, b, n):
            return self._joined(*sorted((a, b)), n)
        for (n, v), b in self.x.items():
            ok = grown(n, v)
            near = [u for u in nb.get(v, []) if not z3.is_false(jn(v, u, n))]
            for u in near:
                j = jn(v, u, n)
                if span(v, u):
                    ok.append(j)
                    continue
                ok += [_and(j, gu) for gu in grown(n, u)]
                for w in nb.get(u, []):
                    if w != v and span(v, u, w) and not z3.is_false(jn(u, w, n)):
                        ok.append(_and(j, jn(u, w, n)))
            for i, u in enumerate(near):
                for w in near[i + 1:]:
                    if span(u, v, w):
                        ok.append(_and(jn(v, u, n), jn(v, w, n)))
            s.add(_implies(b, _or(ok) if ok else F))

    def _reach(self, s, steps):
        g, R, X, F = self.g, self.R, self.x, z3.BoolVal(False)
        for n in self.nets:
            nodes = [("1",) + v for v in self.nodes(n)]
            parts = [pt for pt in g.parts if pt.net == n]
            nodes += [("g", pt.id, 0) for pt in parts]
            occ = {("1",) + v: X[(n, v)] for v in self.nodes(n)}
            occ.update({("g", pt.id, 0): z3.BoolVal(True) for pt in parts})
            nbr = {a: [] for a in nodes}

            def link(a, b, cond):
                if a in nbr and b in nbr and not z3.is_false(cond):
                    nbr[a].append((b, cond))
                    nbr[b].append((a, cond))
            for va, vb in self.close:
                link(("1",) + va, ("1",) + vb, self._joined(va, vb, n))
            for (nn, va, vb), w in self.wires.items():
                if nn == n:
                    link(("1",) + va, ("1",) + vb, w)
            for (nn, (x, r)), e in self.e.items():
                if nn == n:
                    link(("1", x, r), ("1", x, r + 1), e)
            for (row, k), (x, rs) in g.diff.items():
                if self.p.rows[row][k] != n:
                    continue
                ok = [r for r in rs if (row, k, r) in self.c]
                for a in ok:
                    for b in ok:
                        if a < b:
                            link(("1", x, a), ("1", x, b), z3.And(self.c[(row, k, a)], self.c[(row, k, b)]))
            for c in g.cands:
                if g.parts[c.part].net == n:
                    other = ("g", c.other, 0) if c.x is None else ("1", c.x, c.row)
                    link(("g", c.part, 0), other, self.pad[c.id])
            self._more_links(n, link)
            root = {a: F for a in nodes}
            if n in self.rails:
                d, r0 = (self.rb, 0) if self.rails[n] == "bottom" else (self.rt, R - 1)
                for x, b in d.items():
                    root[("1", x, r0)] = b
            else:
                mid = sum(self.window[n]) / 2
                slots = [(row, k) for (row, k) in g.diff if self.p.rows[row][k] == n]
                if slots:
                    row, k = min(slots, key=lambda rk: (abs(g.diff[rk][0] - mid), rk))
                    x, rs = g.diff[(row, k)]
                    for r in rs:
                        if (row, k, r) in self.c:
                            root[("1", x, r)] = self.c[(row, k, r)]
                else:
                    pt = min(parts, key=lambda q: (abs(q.x - mid), q.id))
                    root[("g", pt.id, 0)] = z3.BoolVal(True)
            prev = root
            for t in range(1, steps + 1):
                cur = {a: z3.Bool(f"R{t}_{n}_{a[0]}_{a[1]}_{a[2]}") for a in nodes}
                for a in nodes:
                    s.add(_implies(cur[a], _or([prev[a]] + [_and(prev[b], c) for b, c in nbr[a]])))
                prev = cur
            for a in nodes:
                s.add(_implies(occ[a], prev[a]))

    def _more_links(self, n, link):
        """Joins of net n beyond Metal1, contacts and poly (none here: see route_m2)."""

    def extra_links(self, routing):
        """Node pairs joined beyond Metal1, contacts and poly, for check() (none here)."""
        return ()

    def read(self, m, cell, seconds, stats):
        def true(b):
            return z3.is_true(m.eval(b, model_completion=True))
        nodes = {v: n for (n, v), b in self.x.items() if true(b)}
        joins = set()
        for va, vb in self.close:
            if va in nodes and nodes.get(vb) == nodes[va]:
                joins.add((va, vb))
        joins |= {(va, vb) for (n, va, vb), w in self.wires.items() if true(w)}
        vedges = {v for (n, v), e in self.e.items() if true(e)}
        rails = {(x, "bottom") for x, b in self.rb.items() if true(b)}
        rails |= {(x, "top") for x, b in self.rt.items() if true(b)}
        pads = [c for c in self.g.cands if true(self.pad[c.id])]
        contacts = {(row, k): (x, [r for r in rs if (row, k, r) in self.c and true(self.c[(row, k, r)])])
                    for (row, k), (x, rs) in self.g.diff.items()}
        return Routing(cell, nodes, joins, vedges, rails, pads, contacts, seconds=seconds, stats=stats)


def _check(s, rlimit, effort):
    """s.check() under min(rlimit, what the budget has left); the work is charged."""
    try:
        s.set("rlimit", effort.rlimit(rlimit))
    except EffortSpent:
        return z3.unknown
    before = z3_used(s)
    res = s.check()
    effort.spend_z3(z3_used(s) - before)
    return res


def _descend(s, cost, cell, nets, timeout_s, rlimit, effort, settle=None):
    """First routing z3 finds, then settle(model) (hard choices made on it, a model back),
    then up to IMPROVE_STEPS requests for a cheaper one, each bounded by z3's resource count
    (not the clock). Returns (model, stats)."""
    t0 = time.time()
    s.set("timeout", max(1, int(timeout_s * 1000)))
    res = _check(s, rlimit, effort)
    if res == z3.unknown and timeout_s is not None and time.time() - t0 >= 0.99 * timeout_s:
        raise WallClockError(f"{cell}: z3 stopped by the wall-clock safety net ({s.reason_unknown()})")
    if res != z3.sat:
        why = "no routing exists" if res == z3.unsat else "z3 found none within its limits"
        raise RouteError(f"{cell}: {why} for nets {nets}")
    best = s.model()
    s.set("timeout", 0)
    if settle is not None:
        best = settle(best)
    first = time.time() - t0

    def price(m):
        return sum(w for b, w in cost if z3.is_true(m.eval(b, model_completion=True)))
    start = now = price(best)
    s.set("timeout", 0)
    for _ in range(IMPROVE_STEPS):
        s.add(z3.PbLe(cost, now - max(1, now // 10)))
        if _check(s, IMPROVE_RLIMIT, effort) != z3.sat:
            break
        best = s.model()
        now = price(best)
    stats = {"first_s": round(first, 2), "improve_s": round(time.time() - t0 - first, 2),
             "cost_first": start, "cost": now}
    return best, stats


def check(g, routing, nets, extra=()):
    """Independent re-check: joins and strips within one net, every net one piece over
    Metal1, contacts (through Activ), gate poly and its rail; `extra`: node pairs ((x, r),
    (x, r')) joined another way (Via1 and Metal2), each within one net."""
    n = routing.nodes
    R = len(T.M1_ROWS)
    for va, vb in routing.joins:
        if n.get(va) != n.get(vb) or va not in n:
            raise RouteError(f"{routing.cell}: Metal1 join {va}-{vb} between nets")
    for r in range(R):
        xs = sorted(x for (x, rr) in n if rr == r)
        for a, b in zip(xs, xs[1:]):
            if b - a < GM.M1_CLOSE - 1e-9 and n[(a, r)] != n[(b, r)]:
                raise RouteError(f"{routing.cell}: {n[(a, r)]} and {n[(b, r)]} short at row {r}")
    for (x, r) in routing.vedges:
        if n.get((x, r)) != n.get((x, r + 1)) or (x, r) not in n:
            raise RouteError(f"{routing.cell}: strip at {x} row {r} joins different nets")
    adj = {}

    def link(a, b):
        adj.setdefault(a, set()).add(b)
        adj.setdefault(b, set()).add(a)
    for v in n:
        adj.setdefault(("m1",) + v, set())
    for va, vb in routing.joins:
        link(("m1",) + va, ("m1",) + vb)
    for (x, r) in routing.vedges:
        link(("m1", x, r), ("m1", x, r + 1))
    for (row, k), (x, rs) in routing.contacts.items():
        for a, b in zip(rs, rs[1:]):
            link(("m1", x, a), ("m1", x, b))
    for c in routing.pads:
        link(("g", c.part), ("g", c.other) if c.x is None else ("m1", c.x, c.row))
    for x, side in routing.rail_edges:
        link(("m1", x, 0 if side == "bottom" else R - 1), ("rail", side))
    for va, vb in extra:
        if va not in n or n.get(va) != n.get(vb):
            raise RouteError(f"{routing.cell}: Metal2 join {va}-{vb} between nets")
        link(("m1",) + va, ("m1",) + vb)
    for net in nets:
        mine = {("m1",) + v for v, vn in n.items() if vn == net}
        mine |= {("g", pt.id) for pt in g.parts if pt.net == net}
        for (row, k), (x, rs) in routing.contacts.items():
            if g.p.rows[row][k] == net:
                if not rs:
                    raise RouteError(f"{routing.cell}: diffusion {row}{k} of {net} has no contact")
                mine |= {("m1", x, r) for r in rs}
        if net in T.RAIL_NETS.values():
            mine.add(("rail", "bottom" if net == T.RAIL_NETS["bottom"] else "top"))
        start = next(iter(sorted(mine, key=str)))
        seen, todo = {start}, [start]
        while todo:
            for q in adj.get(todo.pop(), ()):
                if q not in seen:
                    seen.add(q)
                    todo.append(q)
        if not mine <= seen:
            raise RouteError(f"{routing.cell}: net {net} is open")


def poly_feasible(placement: Placement, pins, rlimit=20_000_000, effort=None):
    """A quick necessary test before routing: can every gate part get a contact pad, or a
    poly bar to a neighbour of its net that has one, with no two picks breaking Gat.b?
    Metal1 is ignored. False when geom finds a part with no room, or z3 proves none."""
    try:
        g = GM.build(placement, set(pins))
    except ValueError:
        return False
    effort = effort or unlimited()
    s = z3.SolverFor("QF_FD")
    pick = {c.id: z3.Bool(f"p{c.id}") for c in g.cands}
    pads = {q.id: [pick[c.id] for c in g.cands if c.part == q.id and c.x is not None] for q in g.parts}
    has = {q.id: _or(pads[q.id]) if pads[q.id] else z3.BoolVal(False) for q in g.parts}
    for q in g.parts:
        ok = [has[q.id]]
        for c in g.cands:
            if c.x is None and q.id in (c.part, c.other):
                o = c.other if c.part == q.id else c.part
                ok.append(z3.And(pick[c.id], has[o]))
        s.add(_or(ok))
        if len(pads[q.id]) > 1:
            s.add(z3.AtMost(*pads[q.id], 1))
    for a, b in g.conflicts:
        s.add(z3.Not(z3.And(pick[a], pick[b])))
    return _check(s, rlimit, effort) == z3.sat
