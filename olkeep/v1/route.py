"""z3 track router for poly and Metal1 inside the row.

The Metal1 grid has a node at every slot x (template.slot_x) on every row of
template.M1_ROWS. A used node is a Metal1 pad of M1_PAD_W x M1_PAD_H; pads of x-neighbours
overlap, so two x-adjacent nodes of one net are joined and of two nets would short:
the model forbids that. Nodes on neighbouring rows are 0.34 apart, so their pads keep M1.b
whatever their nets, and join only through a drawn vertical strip (an edge variable).
Those two facts are all the spacing the grid needs: a routed cell is M1-clean by
construction. Poly is fixed by the placement (one straight line per gate column); the router
chooses on which of the two GATE_PAD_ROWS each column's poly contact sits.

Connectivity: each net has one root (its rail, or the contacts of the slot nearest the middle
of the net, or a gate pad); reach layers R[t] spread from it over the net's own Metal1,
strips, Activ, Via1 and Metal2 (one layer also crosses a straight run of SKIPS nodes), and
every node the net uses must be reached. All variables are Boolean (pure SAT for z3).
"""
import time
from dataclasses import dataclass, field

import z3

from .. import template as T
from .place import WALL_SAFETY_S, Placement, WallClockError


IMPROVE_STEPS = 10
IMPROVE_RLIMIT = 15_000_000   # z3 resource units per improvement step (about 3 s here)
SKIPS = (2, 4)    # straight-run lengths that one reach step may cross
MARGIN = {False: 3, True: 1}   # slots a signal / rail net may stray past its terminals
# (reach layers, z3 resource units for the first routing): a net's nodes lie within that many
# reach steps of its root; 60M units are some 40 s here
TRIES = ((8, 150_000_000), (16, 60_000_000))


def _mk(fn, args):
    """z3 And/Or of Boolean terms through the C API: the Python wrappers' type coercion was
    most of the model-building time. Same formula as z3.And / z3.Or."""
    ctx = args[0].ctx
    arr = (z3.Ast * len(args))(*[a.as_ast() for a in args])
    return z3.BoolRef(fn(ctx.ref(), len(args), arr), ctx)


def _and(*args):
    return _mk(z3.Z3_mk_and, args)


def _implies(a, b):
    return z3.BoolRef(z3.Z3_mk_implies(a.ctx.ref(), a.as_ast(), b.as_ast()), a.ctx)


def _or(args):
    return _mk(z3.Z3_mk_or, args) if len(args) > 1 else args[0]


from ..effort import unlimited  # noqa: E402
from ..route import RouteError, _check  # noqa: E402  (one error and one bounded check for both)


@dataclass
class Routing:
    cell: str
    nodes: dict                 # (k, r) -> net
    vedges: set                 # {(k, r)}: strip between (k, r) and (k, r+1)
    rail_edges: set             # {(k, "bottom"|"top")}: strip from row 0 / last row to that rail
    pad_row: dict               # gate column k -> row index of its poly contact
    contacts: dict              # (row 'N'|'P', k) -> [row indices of diffusion contacts]
    vias: set = field(default_factory=set)      # {(k, r)}: Via1 at that node
    pin_pads: set = field(default_factory=set)  # {(k, r)}: via-sized Metal1 pad for pin access
    m2: dict = field(default_factory=dict)      # (k, r) -> net on Metal2
    seconds: float = 0.0
    metal2: int = 0             # Metal2 shapes (connected pieces) used
    stats: dict = field(default_factory=dict)


def _slot_w(placement, row, k):
    """Smallest finger width touching diffusion slot k (contacts must fit all of them)."""
    ws = [f.w for j in (k - 1, k + 1) if 0 <= j < len(placement.rows[row])
          for f in [placement.rows[row][j]] if f is not None]
    return min(ws) if ws else 0.0


def terminals(placement: Placement, pins):
    """Fixed Metal1 features: diffusion contact groups and gate columns, per net."""
    rows_y = list(T.M1_ROWS)
    y0 = {"N": T.N_ACT_Y0, "P": T.P_ACT_Y0}
    where = {}   # net -> list of ("diff", row, k) / ("gate", k)
    for row in ("N", "P"):
        for k, s in enumerate(placement.rows[row]):
            if k % 2 == 0 and s is not None:
                where.setdefault(s, []).append(("diff", row, k))
    for k in range(1, 2 * placement.G, 2):
        gates = {f.gate for row in ("N", "P") for f in [placement.rows[row][k]] if f is not None}
        if len(gates) > 1:
            raise RouteError(f"gate column {k} carries two gate nets {sorted(gates)}")
        for g in gates:
            where.setdefault(g, []).append(("gate", k))
    rails = {T.RAIL_NETS["bottom"]: "bottom", T.RAIL_NETS["top"]: "top"}
    contacts, needs = {}, set()
    for net, locs in where.items():
        if len(locs) > 1 or net in pins or net in rails:
            needs.add(net)
    for net, locs in where.items():
        for loc in locs:
            if loc[0] == "diff" and net in needs:
                _, row, k = loc
                ys = T.contact_rows(y0[row], _slot_w(placement, row, k))
                contacts[(row, k)] = [rows_y.index(y) for y in ys]
            if loc[0] == "gate" and net not in needs:
                raise RouteError(f"net {net}: a gate driven by nothing (not a pin, no diffusion)")
    for p in pins:
        if p not in where and p not in rails:
            raise RouteError(f"pin {p} touches no device")
    return where, contacts, needs, rails


def route(placement: Placement, pins, timeout_s=WALL_SAFETY_S, tries=TRIES, effort=None) -> Routing:
    """Route or raise RouteError. tries: (reach layers, z3 resource units) in order; the
    resource bound is the same on any machine, timeout_s (wall) is only a safety net."""
    t0 = time.time()
    effort = effort or unlimited()
    where, contacts, needs, rails = terminals(placement, set(pins))
    g = _Grid(placement, where, contacts, needs, rails, set(pins))
    for i, (steps, rlimit) in enumerate(tries):
        s = z3.SolverFor("QF_FD")
        g.build(s, steps)
        try:
            m, stats = _descend(s, g.cost, placement.cell, g.nets, timeout_s - (time.time() - t0), rlimit,
                                effort)
            break
        except RouteError:
            # a short reach bound may make it unsat, and z3's search differs with the
            # bound: the next try has another, whatever the failure
            if i + 1 == len(tries):
                raise
    stats["steps"] = steps
    out = g.read(m, placement.cell, time.time() - t0, stats)
    check(placement, out, g.nets)
    return out


class _Grid:
    """The routing problem as Boolean variables: x[n, node] Metal1 of net n, e[n, node] a
    strip from node up to the next row, mv[n, node] Metal2, v[n, node] Via1, and per net the
    reach layers R[t][node] (node joined to the net's root within t steps)."""

    def __init__(self, placement, where, contacts, needs, rails, pins):
        self.p, self.where, self.contacts, self.rails = placement, where, contacts, rails
        self.nets = sorted(needs)
        self.pins = [q for q in sorted(pins) if q in needs and q not in rails]
        self.K, self.R = 2 * placement.G + 1, len(T.M1_ROWS)
        self.pads = [T.M1_ROWS.index(y) for y in T.GATE_PAD_ROWS]
        # a net stays within MARGIN slots of the span of its terminals (a rail net: of its
        # contacts); wider detours never help in a row this small
        self.window = {}
        for net in self.nets:
            ks = [loc[-1] for loc in where[net]]
            mg = MARGIN[net in rails]
            self.window[net] = (max(min(ks) - mg, 0), min(max(ks) + mg, self.K - 1))
        self.gate_of = {}
        for k in range(1, self.K, 2):
            gs = [f.gate for row in ("N", "P") for f in [placement.rows[row][k]] if f is not None]
            if gs:
                self.gate_of[k] = gs[0]

    def nodes(self, net=None):
        for k in range(self.K):
            for r in range(self.R):
                if net is None or self.window[net][0] <= k <= self.window[net][1]:
                    yield (k, r)

    def build(self, s, steps):
        B = z3.Bool
        K, R, nets = self.K, self.R, self.nets
        X = self.x = {(n, kr): B(f"x_{n}_{kr[0]}_{kr[1]}") for n in nets for kr in self.nodes(n)}
        M = self.mv = {(n, kr): B(f"m_{n}_{kr[0]}_{kr[1]}") for n in nets for kr in self.nodes(n)}
        V = self.v = {(n, kr): B(f"v_{n}_{kr[0]}_{kr[1]}") for n in nets for kr in self.nodes(n)}
        E = self.e = {(n, (k, r)): B(f"e_{n}_{k}_{r}") for n in nets for (k, r) in self.nodes(n)
                      if r + 1 < R}
        f = z3.BoolVal(False)

        def at(d, n, kr):
            return d.get((n, kr), f)

        def any_(d, kr):
            return z3.Or([d[(n, kr)] for n in nets if (n, kr) in d] or [f])
        used = {kr: any_(X, kr) for kr in self.nodes()}
        m2 = {kr: any_(M, kr) for kr in self.nodes()}
        via = {kr: any_(V, kr) for kr in self.nodes()}
        ve = {(k, r): any_(E, (k, r)) for (k, r) in self.nodes() if r + 1 < R}
        self.rb = {k: B(f"rb_{k}") for k in range(K)}
        self.rt = {k: B(f"rt_{k}") for k in range(K)}
        self.top = {k: B(f"pad_{k}") for k in self.gate_of}
        for kr in self.nodes():
            for d in (X, M):
                vs = [d[(n, kr)] for n in nets if (n, kr) in d]
                if len(vs) > 1:
                    s.add(z3.AtMost(*vs, 1))
        # Metal1: x-neighbours never of two nets; strips and vias join their own net
        for (n, (k, r)), xv in X.items():
            if k + 1 < K:
                s.add(z3.Implies(xv, z3.Or(z3.Not(used[(k + 1, r)]), at(X, n, (k + 1, r)))))
        for (n, (k, r)), ev in E.items():
            s.add(z3.Implies(ev, z3.And(X[(n, (k, r))], at(X, n, (k, r + 1)))))
            if (k + 1, r) in ve:          # two strips side by side leave an M1.b slot
                s.add(z3.Not(z3.And(ev, ve[(k + 1, r)])))
        for (n, kr), vv in V.items():
            s.add(z3.Implies(vv, z3.And(X[(n, kr)], M[(n, kr)])))
        for (n, kr), mv in M.items():       # Metal2 at a via carries the via's net
            s.add(z3.Implies(z3.And(mv, via[kr]), V[(n, kr)]))
        # rails: strips from row 0 / the last row, never side by side
        bot, top_ = T.RAIL_NETS["bottom"], T.RAIL_NETS["top"]
        for k in range(K):
            s.add(z3.Implies(self.rb[k], at(X, bot, (k, 0))))
            s.add(z3.Implies(self.rt[k], at(X, top_, (k, R - 1))))
            if k + 1 < K:
                s.add(z3.Not(z3.And(self.rb[k], self.rb[k + 1])))
                s.add(z3.Not(z3.And(self.rt[k], self.rt[k + 1])))
        for net, side in self.rails.items():
            if net in nets:
                s.add(z3.Or(list((self.rb if side == "bottom" else self.rt).values())))
        # diffusion contacts: each contacted slot picks one or more of the rows that fit
        self.c = {}
        for (row, k), rs in self.contacts.items():
            net = self.p.rows[row][k]
            for r in rs:
                c = self.c[(row, k, r)] = B(f"c_{row}_{k}_{r}")
                s.add(z3.Implies(c, X[(net, (k, r))]))
            s.add(z3.Or([self.c[(row, k, r)] for r in rs]))
        # gate pads on one of the two pad rows
        for k, gnet in self.gate_of.items():
            lo, hi = (k, self.pads[0]), (k, self.pads[1])
            s.add(z3.If(self.top[k], X[(gnet, hi)], X[(gnet, lo)]))
        # pin access: a via-sized Metal1 pad on every signal pin, for a Metal2 track above
        self.pp = {(q, kr): B(f"pp_{q}_{kr[0]}_{kr[1]}") for q in self.pins for kr in self.nodes(q)}
        for (q, kr), b in self.pp.items():
            s.add(z3.Implies(b, X[(q, kr)]))
        # wanted on every pin, required on none: where the neighbours leave no room the pin
        # keeps its plain Metal1 (counted in stats as pins_without_pad)
        self.has_pad = {q: z3.Or([b for (qq, _), b in self.pp.items() if qq == q]) for q in self.pins}
        big = {kr: z3.Or(via[kr], any_(self.pp, kr)) for kr in self.nodes()}
        self._big_pads(s, used, ve, via, big)
        self._metal2(s, M, m2, via)
        self._area(s, X, used, ve)
        self._reach(s, steps, X, M, V, E)
        # cost: Metal1 nodes and strips, vias dear, a contact row left out costs 2 (more
        # contacts where they take no track), pin pads 2
        cost = [(b, 1) for b in X.values()] + [(b, 1) for b in E.values()]
        cost += [(b, 8) for b in V.values()] + [(z3.Not(c), 2) for c in self.c.values()]
        cost += [(b, 2) for b in self.pp.values()] + [(b, 1) for b in M.values()]
        cost += [(z3.Not(h), 40) for h in self.has_pad.values()]
        self.cost = cost
        self.used, self.via, self.ve, self.m2 = used, via, ve, m2

    def _big_pads(self, s, used, ve, via, big):
        """A via pad or pin pad (0.29 x 0.21) reaches within M1.b of its eight neighbours."""
        R = self.R
        for (k, r), b in big.items():
            for dk in (-1, 1):
                for dr in (-1, 1):
                    if (k + dk, r + dr) in used:
                        s.add(z3.Implies(b, z3.Not(used[(k + dk, r + dr)])))
            for dr in (-1, 1):
                if (k, r + dr) in used:
                    e = ve[(k, r)] if dr == 1 else ve[(k, r - 1)]
                    s.add(z3.Implies(b, z3.Or(z3.Not(used[(k, r + dr)]), e)))
            # M1.d: a big pad never stands alone
            joins = [ve[(k, r)]] if r + 1 < R else []
            joins += [ve[(k, r - 1)]] if r > 0 else []
            joins += [used[(k + dk, r)] for dk in (-1, 1) if (k + dk, r) in used]
            s.add(z3.Implies(b, z3.Or(joins)))
            # a strip or rail strip in the next column would leave a 0.03 um slot beside the
            # wider pad (M1.b)
            for dk in (-1, 1):
                for rr in (r - 1, r):
                    if (k + dk, rr) in ve:
                        s.add(z3.Not(z3.And(b, ve[(k + dk, rr)])))
                if r == 0 and k + dk in self.rb:
                    s.add(z3.Not(z3.And(b, self.rb[k + dk])))
                if r == R - 1 and k + dk in self.rt:
                    s.add(z3.Not(z3.And(b, self.rt[k + dk])))
            if r + 1 < R:   # V1.b: no via on the next row of the same column
                s.add(z3.Not(z3.And(via[(k, r)], via[(k, r + 1)])))

    def _metal2(self, s, M, m2, via):
        """Metal2 nodes are 0.20 pads (0.29 tall at a via) joined to every used neighbour, so
        any two used nodes in a 3x3 block are one net (M2.b), a diagonal pair shares a used
        neighbour (no 0.15 um gap), a node never stands alone, a dead end is a via, and vias
        keep V1.b (nothing else in their 3x3 block). Metal2 may run both ways."""
        K, R = self.K, self.R
        nets = self.nets
        f = z3.BoolVal(False)

        def u(k, r):
            return m2.get((k, r), f)
        for (k, r), us in m2.items():
            ortho = [(k + 1, r), (k - 1, r), (k, r + 1), (k, r - 1)]
            for dk in (-1, 0, 1):
                for dr in (-1, 0, 1):
                    q = (k + dk, r + dr)
                    if (dk, dr) <= (0, 0) or q not in m2:
                        continue
                    # one net in a 3x3 block
                    for n in nets:
                        if (n, (k, r)) in M:
                            s.add(z3.Implies(M[(n, (k, r))], z3.Or(z3.Not(m2[q]), M.get((n, q), f))))
                        if (n, q) in M:
                            s.add(z3.Implies(M[(n, q)], z3.Or(z3.Not(us), M.get((n, (k, r)), f))))
                    if dk != 0 and dr != 0:   # a diagonal pair shares a used neighbour
                        s.add(z3.Implies(z3.And(us, m2[q]), z3.Or(u(k + dk, r), u(k, r + dr))))
                    s.add(z3.Not(z3.And(via[(k, r)], via[q])))   # V1.b
            nb = [u(*q) for q in ortho]
            s.add(z3.Implies(us, z3.Or(nb)))                       # never alone
            # a full 2x2 block leaves a 0.055 x 0.14 hole between its joins (M2.b)
            s.add(z3.Not(z3.And(us, u(k + 1, r), u(k, r + 1), u(k + 1, r + 1))))
            s.add(z3.Implies(z3.And(us, z3.AtMost(*nb, 1)), via[(k, r)]))   # a dead end is a via

    def _area(self, s, X, used, ve):
        """M1.d per piece of Metal1 (pieces may join only through Activ): a pad has a strip or
        rail strip, or is in a run of three pads; and a signal net has three pads at least."""
        K, R = self.K, self.R

        def grown(k, r):
            g = [ve[(k, r)]] if (k, r) in ve else []
            g += [ve[(k, r - 1)]] if (k, r - 1) in ve else []
            g += [self.rb[k]] if r == 0 else []
            g += [self.rt[k]] if r == R - 1 else []
            return z3.Or(g)

        def u(k, r):
            return used.get((k, r), z3.BoolVal(False))
        for (k, r), us in used.items():
            ok = [grown(k, r), z3.And(u(k - 1, r), u(k + 1, r))]
            for dk in (-1, 1):
                kk = k + dk
                if (kk, r) in used:
                    ok.append(z3.And(u(kk, r), z3.Or(grown(kk, r), u(kk + dk, r))))
            s.add(z3.Implies(us, z3.Or(ok)))
        for n in self.nets:
            if n not in self.rails:
                s.add(z3.AtLeast(*[b for (nn, _), b in X.items() if nn == n], 3))

    def _reach(self, s, steps, X, M, V, E):
        """Connectivity: R[t][node] holds only if the node is a root or has a neighbour of its
        net reached at t-1; every used node of the net must be reached at the last layer."""
        K, R = self.K, self.R
        for n in self.nets:
            nodes = [("1",) + kr for kr in self.nodes(n)] + [("2",) + kr for kr in self.nodes(n)]
            occ = {("1",) + kr: X[(n, kr)] for kr in self.nodes(n)}
            occ.update({("2",) + kr: M[(n, kr)] for kr in self.nodes(n)})
            nbr = {a: [] for a in nodes}

            def link(a, b, cond):
                if a in nbr and b in nbr:
                    nbr[a].append((b, cond))
                    nbr[b].append((a, cond))
            for kr in self.nodes(n):
                k, r = kr
                if (n, (k + 1, r)) in X:
                    link(("1", k, r), ("1", k + 1, r), z3.And(X[(n, kr)], X[(n, (k + 1, r))]))
                if (n, kr) in E:
                    link(("1", k, r), ("1", k, r + 1), E[(n, kr)])
                link(("1", k, r), ("2", k, r), V[(n, kr)])
                if (n, (k, r + 1)) in M:
                    link(("2", k, r), ("2", k, r + 1), z3.And(M[(n, kr)], M[(n, (k, r + 1))]))
                if (n, (k + 1, r)) in M:
                    link(("2", k, r), ("2", k + 1, r), z3.And(M[(n, kr)], M[(n, (k + 1, r))]))
                # express links along straight runs: a long run costs few reach layers
                for d in SKIPS:
                    for lay, D, dk, dr in (("1", X, 1, 0), ("2", M, 1, 0), ("2", M, 0, 1)):
                        run = [(n, (k + i * dk, r + i * dr)) for i in range(d + 1)]
                        if all(q in D for q in run):
                            link((lay, k, r), (lay, k + d * dk, r + d * dr), _and(*[D[q] for q in run]))
            for (row, k), rs in self.contacts.items():
                if self.p.rows[row][k] == n:
                    for a in rs:
                        for b in rs:
                            if a < b:   # contacts of one slot join through its Activ
                                link(("1", k, a), ("1", k, b), z3.And(self.c[(row, k, a)], self.c[(row, k, b)]))
            # roots
            root = {a: z3.BoolVal(False) for a in nodes}
            if n in self.rails:
                side = self.rails[n]
                for k in range(K):
                    a = ("1", k, 0) if side == "bottom" else ("1", k, R - 1)
                    if a in root:
                        root[a] = (self.rb if side == "bottom" else self.rt)[k]
            else:
                # the root sits mid-net, so every node is within half the net's span of it
                mid = sum(self.window[n]) / 2
                slots = [(row, k) for (row, k) in self.contacts if self.p.rows[row][k] == n]
                slot = min(slots, key=lambda rk: (abs(rk[1] - mid), rk), default=None)
                if slot is not None:
                    for r in self.contacts[slot]:
                        root[("1", slot[1], r)] = self.c[(slot[0], slot[1], r)]
                else:
                    k = min((kk for kk, gn in self.gate_of.items() if gn == n),
                            key=lambda kk: (abs(kk - mid), kk))
                    root[("1", k, self.pads[0])] = z3.Not(self.top[k])
                    root[("1", k, self.pads[1])] = self.top[k]
            prev = root
            for t in range(1, steps + 1):
                cur = {a: z3.Bool(f"R{t}_{n}_{a[0]}_{a[1]}_{a[2]}") for a in nodes}
                for a in nodes:
                    s.add(_implies(cur[a], _or([prev[a]] + [_and(prev[b], c) for b, c in nbr[a]])))
                prev = cur
            for a in nodes:
                s.add(z3.Implies(occ[a], prev[a]))

    def read(self, m, cell, seconds, stats):
        def true(b):
            return z3.is_true(m.eval(b, model_completion=True))
        nodes = {kr: n for (n, kr), b in self.x.items() if true(b)}
        vedges = {kr for (n, kr), b in self.e.items() if true(b)}
        m2 = {kr: n for (n, kr), b in self.mv.items() if true(b)}
        vias = {kr for (n, kr), b in self.v.items() if true(b)}
        pads = {kr for (q, kr), b in self.pp.items() if true(b)}
        rail_edges = {(k, "bottom") for k, b in self.rb.items() if true(b)}
        rail_edges |= {(k, "top") for k, b in self.rt.items() if true(b)}
        pad_row = {k: self.pads[1] if true(t) else self.pads[0] for k, t in self.top.items()}
        chosen = {(row, k): [r for r in rs if true(self.c[(row, k, r)])]
                  for (row, k), rs in self.contacts.items()}
        out = Routing(cell, nodes, vedges, rail_edges, pad_row, chosen, vias=vias, pin_pads=pads,
                      m2=m2, seconds=seconds, stats=stats)
        out.metal2 = len(metal2_pieces(out))
        out.stats["pins_without_pad"] = sorted(q for q, h in self.has_pad.items() if not true(h))
        return out


def _descend(s, cost, cell, nets, timeout_s, rlimit, effort):
    """First routing z3 finds, then up to IMPROVE_STEPS requests for one at least 10%
    cheaper, each bounded by IMPROVE_RLIMIT of z3 resource units (not the clock, so the result is the same
    on any machine). Returns (model, stats)."""
    t0 = time.time()
    s.set("timeout", max(1, int(timeout_s * 1000)))
    res = _check(s, rlimit, effort)   # charged to the cell's work budget (olkeep/effort.py)
    if res == z3.unknown and timeout_s is not None and time.time() - t0 >= 0.99 * timeout_s:
        # the wall clock, not the resource count, stopped z3: not a verdict on the cell
        # (z3 says "canceled" for both, so the elapsed time tells them apart)
        raise WallClockError(f"{cell}: z3 stopped by the wall-clock safety net ({s.reason_unknown()})")
    if res != z3.sat:
        why = "no routing exists" if res == z3.unsat else f"z3 found none within its limits"
        raise RouteError(f"{cell}: {why} for nets {nets}")
    best = s.model()
    first = time.time() - t0

    def price(m):
        return sum(w for b, w in cost if z3.is_true(m.eval(b, model_completion=True)))
    start = now = price(best)
    # improvement steps are bounded by z3's resource count, not the clock, so the routing
    # (and so the layout) is the same on any machine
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


def metal2_pieces(routing):
    """Connected Metal2 shapes: [(net, [(k, r), ...])]."""
    seen, out = set(), []
    for start, net in sorted(routing.m2.items()):
        if start in seen:
            continue
        piece, todo = [], [start]
        seen.add(start)
        while todo:
            k, r = todo.pop()
            piece.append((k, r))
            for q in ((k + 1, r), (k - 1, r), (k, r + 1), (k, r - 1)):
                if routing.m2.get(q) == net and q not in seen:
                    seen.add(q)
                    todo.append(q)
        out.append((net, sorted(piece)))
    return out


def check(placement, routing, nets):
    """Independent re-check: no short between x-neighbours, strips and vias join one net,
    every net one connected piece over Metal1, Via1, Metal2 and its rail."""
    R = len(T.M1_ROWS)
    n, m2 = routing.nodes, routing.m2
    for (k, r), a in n.items():
        b = n.get((k + 1, r))
        if b is not None and b != a:
            raise RouteError(f"{routing.cell}: {a} and {b} short at slot {k} row {r}")
    for (k, r) in routing.vedges:
        if (k, r) not in n or n.get((k, r)) != n.get((k, r + 1)):
            raise RouteError(f"{routing.cell}: strip at slot {k} row {r} joins different nets")
    for kr in routing.vias:
        if kr not in n or n[kr] != m2.get(kr):
            raise RouteError(f"{routing.cell}: via at {kr} joins different nets")
    adj = {}

    def link(a, b):
        adj.setdefault(a, set()).add(b)
        adj.setdefault(b, set()).add(a)
    for (k, r), a in n.items():
        adj.setdefault(("m1", k, r), set())
        if n.get((k + 1, r)) == a:
            link(("m1", k, r), ("m1", k + 1, r))
        if (k, r) in routing.vedges:
            link(("m1", k, r), ("m1", k, r + 1))
        if (k, r) in routing.vias:
            link(("m1", k, r), ("m2", k, r))
    for (k, r), a in m2.items():
        adj.setdefault(("m2", k, r), set())
        for q in ((k, r + 1), (k + 1, r)):
            if m2.get(q) == a:
                link(("m2", k, r), ("m2",) + q)
    for (row, k), rs in routing.contacts.items():
        for a, b in zip(rs, rs[1:]):
            link(("m1", k, a), ("m1", k, b))   # joined through the slot's Activ
    for k, side in routing.rail_edges:
        link(("m1", k, 0 if side == "bottom" else R - 1), ("rail", side))
    for net in nets:
        mine = {("m1",) + kr for kr, v in n.items() if v == net}
        mine |= {("m2",) + kr for kr, v in m2.items() if v == net}
        if not mine:
            raise RouteError(f"{routing.cell}: net {net} has no Metal1")
        start = next(iter(sorted(mine)))
        seen, todo = {start}, [start]
        while todo:
            for q in adj.get(todo.pop(), ()):
                if q not in seen:
                    seen.add(q)
                    todo.append(q)
        if not mine <= seen:
            raise RouteError(f"{routing.cell}: net {net} is open")
