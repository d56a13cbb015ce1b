"""z3 track router for poly and Metal1 inside the row.

The Metal1 grid has a node at every slot x (template.slot_x) on every row of
template.M1_ROWS. A used node is a Metal1 pad of M1_PAD_W x M1_PAD_H; pads of x-neighbours
overlap, so two x-adjacent nodes of one net are joined and of two nets would short:
the model forbids that. Nodes on neighbouring rows are 0.34 apart, so their pads keep M1.b
whatever their nets, and join only through a drawn vertical strip (an edge variable).
Those two facts are all the spacing the grid needs: a routed cell is M1-clean by
construction. Poly is fixed by the placement (one straight line per gate column); the router
chooses on which of the two GATE_PAD_ROWS each column's poly contact sits.

Connectivity: each net has one root (its rail, or one fixed contact, or a gate pad) and every
node of the net must have a neighbour of the same net one step closer to the root.
"""
import time
from dataclasses import dataclass, field

import z3

from . import template as T
from .place import Placement


IMPROVE_STEPS = 6
IMPROVE_S = 4.0
MARGIN = {False: 3, True: 1}   # slots a signal / rail net may stray past its terminals
NET_BITS = 6     # up to 63 nets in a cell
DIST_BITS = 7    # path lengths on the grid (a net reaches its root within 127 steps)


class RouteError(RuntimeError):
    """The cell cannot be routed; the message names the net."""


@dataclass
class Routing:
    cell: str
    nodes: dict                 # (k, r) -> net
    vedges: set                 # {(k, r)}: strip between (k, r) and (k, r+1)
    rail_edges: set             # {(k, "bottom"|"top")}: strip from row 0 / last row to that rail
    pad_row: dict               # gate column k -> row index of its poly contact
    contacts: dict              # (row 'N'|'P', k) -> [row indices of diffusion contacts]
    vias: set = field(default_factory=set)      # {(k, r)}: Via1 at that node
    m2: dict = field(default_factory=dict)      # (k, r) -> net on Metal2
    seconds: float = 0.0
    metal2: int = 0             # Metal2 shapes (vertical strips) used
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


def route(placement: Placement, pins, timeout_s=120.0) -> Routing:
    t0 = time.time()
    where, contacts, needs, rails = terminals(placement, set(pins))
    K = 2 * placement.G + 1
    R = len(T.M1_ROWS)
    nets = sorted(needs)
    nid = {n: i + 1 for i, n in enumerate(nets)}
    pads = list(T.M1_ROWS.index(y) for y in T.GATE_PAD_ROWS)
    s = z3.SolverFor("QF_BV")
    val = {(k, r): z3.BitVec(f"v_{k}_{r}", NET_BITS) for k in range(K) for r in range(R)}
    dist = {(k, r): z3.BitVec(f"d_{k}_{r}", DIST_BITS) for k in range(K) for r in range(R)}
    ve = {(k, r): z3.Bool(f"e_{k}_{r}") for k in range(K) for r in range(R - 1)}
    m2 = {(k, r): z3.BitVec(f"m_{k}_{r}", NET_BITS) for k in range(K) for r in range(R)}
    dist2 = {(k, r): z3.BitVec(f"d2_{k}_{r}", DIST_BITS) for k in range(K) for r in range(R)}
    via = {(k, r): z3.Bool(f"via_{k}_{r}") for k in range(K) for r in range(R)}
    rb = {k: z3.Bool(f"rb_{k}") for k in range(K)}
    rt = {k: z3.Bool(f"rt_{k}") for k in range(K)}
    top = {k: z3.Bool(f"pad_{k}") for k in range(1, K, 2)}   # True: upper pad row
    big = K * R + 1
    if len(nets) >= 2 ** NET_BITS:
        raise RouteError(f"{placement.cell}: too large for the router's bit widths")
    # a net stays within MARGIN slots of the span of its terminals (its rail net: of its
    # contacts) -- detours wider than that never help in a row this small
    allowed = {}
    for net in nets:
        ks = [loc[-1] for loc in where[net]]
        lo, hi = min(ks) - MARGIN[net in rails], max(ks) + MARGIN[net in rails]
        for k in range(max(lo, 0), min(hi, K - 1) + 1):
            allowed.setdefault(k, []).append(nid[net])
    for (k, r) in val:
        ids = allowed.get(k, [])
        for v in (val[(k, r)], m2[(k, r)]):
            s.add(z3.Or([v == 0] + [v == i for i in ids]))
    _metal2(s, val, m2, via, ve, K, R)
    # x-neighbours: never two different nets
    for k in range(K - 1):
        for r in range(R):
            a, b = val[(k, r)], val[(k + 1, r)]
            s.add(z3.Or(a == 0, b == 0, a == b))
    # vertical strips join two nodes of one net; two strips side by side would leave a
    # 0.095 um slot between them (M1.b), so never in neighbouring slots
    for (k, r), e in ve.items():
        s.add(z3.Implies(e, z3.And(val[(k, r)] == val[(k, r + 1)], val[(k, r)] != 0)))
        if (k + 1, r) in ve:
            s.add(z3.Not(z3.And(e, ve[(k + 1, r)])))
    bot_net = nid.get(T.RAIL_NETS["bottom"], -1)
    top_net = nid.get(T.RAIL_NETS["top"], -1)
    for k in range(K):
        if k + 1 < K:   # rail strips, like strips, never side by side (M1.b slot)
            s.add(z3.Not(z3.And(rb[k], rb[k + 1])), z3.Not(z3.And(rt[k], rt[k + 1])))
        s.add(z3.Implies(rb[k], val[(k, 0)] == bot_net))
        s.add(z3.Implies(rt[k], val[(k, R - 1)] == top_net))
    # diffusion contacts: each contacted slot picks one or more of the rows that fit; the
    # rows it leaves free carry other nets across. Contacts of one slot join through Activ.
    cvar = {}
    for (row, k), rs in contacts.items():
        net = placement.rows[row][k]
        vs = []
        for r in rs:
            c = cvar[(row, k, r)] = z3.Bool(f"c_{row}_{k}_{r}")
            s.add(z3.Implies(c, val[(k, r)] == nid[net]))
            vs.append(c)
        s.add(z3.Or(vs))
    root_slot = {}
    for (row, k) in contacts:
        root_slot.setdefault(placement.rows[row][k], (row, k))
    # gate pads
    gate_root = {}
    for k in range(1, K, 2):
        g = next((f.gate for row in ("N", "P") for f in [placement.rows[row][k]] if f is not None), None)
        if g is None:
            continue
        lo, hi = val[(k, pads[0])], val[(k, pads[1])]
        s.add(z3.If(top[k], hi == nid[g], lo == nid[g]))
        gate_root.setdefault(g, k)
    # connectivity: every node of a net has a neighbour one step nearer its root
    for (k, r), v in val.items():
        d = dist[(k, r)]
        near = []
        if k != 0:
            near.append(z3.And(val[(k - 1, r)] == v, z3.ULT(dist[(k - 1, r)], d)))
        if k < K - 1:
            near.append(z3.And(val[(k + 1, r)] == v, z3.ULT(dist[(k + 1, r)], d)))
        if r != 0:
            near.append(z3.And(ve[(k, r - 1)], z3.ULT(dist[(k, r - 1)], d)))
        if r < R - 1:
            near.append(z3.And(ve[(k, r)], z3.ULT(dist[(k, r + 1)], d)))
        near.append(z3.And(via[(k, r)], z3.ULT(dist2[(k, r)], d)))
        for (row, kk), rs in contacts.items():
            if kk == k and r in rs:
                near += [z3.And(cvar[(row, k, r)], cvar[(row, k, q)], z3.ULT(dist[(k, q)], d))
                         for q in rs if q != r]
        if r == 0:
            near.append(rb[k])
        if r == R - 1:
            near.append(rt[k])
        is_root = []
        for net in nets:
            if net in rails:
                continue
            if net in root_slot:
                row, kk = root_slot[net]
                if kk == k and r in contacts[(row, kk)]:
                    is_root.append(cvar[(row, kk, r)])
            elif gate_root.get(net) == k and r in pads:
                is_root.append(z3.And(v == nid[net], top[k] == (r == pads[1])))
        s.add(z3.Implies(v != 0, z3.Or(near + is_root)))
    # Metal2 nodes: reach the root through a via or a Metal2 neighbour in the column
    for (k, r), v in m2.items():
        d = dist2[(k, r)]
        near = [z3.And(via[(k, r)], z3.ULT(dist[(k, r)], d))]
        if r != 0:
            near.append(z3.And(m2[(k, r - 1)] == v, z3.ULT(dist2[(k, r - 1)], d)))
        if r < R - 1:
            near.append(z3.And(m2[(k, r + 1)] == v, z3.ULT(dist2[(k, r + 1)], d)))
        s.add(z3.Implies(v != 0, z3.Or(near)))
    # M1.d, per piece of Metal1 (pieces may join only through Activ): a pad is never alone
    # or with a single x-neighbour; it has a strip, a rail strip, or a run of three pads
    def same(k, r, kk):
        return val[(kk, r)] == val[(k, r)] if (kk, r) in val else z3.BoolVal(False)

    def grown(k, r):   # this node has a strip or rail strip
        g = [ve[(k, r)]] if (k, r) in ve else []
        g += [ve[(k, r - 1)]] if (k, r - 1) in ve else []
        g += [rb[k]] if r == 0 else []
        g += [rt[k]] if r == R - 1 else []
        return z3.Or(g)
    for (k, r), v in val.items():
        ok = [grown(k, r), z3.And(same(k, r, k - 1), same(k, r, k + 1))]
        for dk in (-1, 1):
            kk = k + dk
            if (kk, r) in val:
                ok.append(z3.And(same(k, r, kk), z3.Or(grown(kk, r), same(kk, r, kk + dk))))
        s.add(z3.Implies(v != 0, z3.Or(ok)))
    # rail nets must reach their rail; Metal1 area (M1.d) and pin access: >= 3 nodes a net
    for net in nets:
        if net in rails:
            continue
        s.add(z3.AtLeast(*[v == nid[net] for v in val.values()], 3))
    if bot_net != 0:
        s.add(z3.Or(list(rb.values())))
    if top_net != 0:
        s.add(z3.Or(list(rt.values())))
    # cost: Metal1 nodes and strips, vias dear, and a contact row left out costs 2 (more
    # contacts where they take no track)
    cost = [(v != 0, 1) for v in val.values()] + [(e, 1) for e in ve.values()]
    cost += [(b, 8) for b in via.values()] + [(z3.Not(c), 2) for c in cvar.values()]
    m, stats = _descend(s, cost, placement.cell, nets, timeout_s)
    inv = {i: n for n, i in nid.items()}
    nodes = {kr: inv[m.eval(v).as_long()] for kr, v in val.items() if m.eval(v).as_long() > 0}
    vedges = {kr for kr, e in ve.items() if z3.is_true(m.eval(e))}
    rail_edges = {(k, "bottom") for k in range(K) if z3.is_true(m.eval(rb[k]))}
    rail_edges |= {(k, "top") for k in range(K) if z3.is_true(m.eval(rt[k]))}
    pad_row = {k: pads[1] if z3.is_true(m.eval(t)) else pads[0] for k, t in top.items()
               if any(placement.rows[row][k] is not None for row in ("N", "P"))}
    vias_out = {kr for kr, b in via.items() if z3.is_true(m.eval(b))}
    m2_out = {kr: inv[m.eval(v).as_long()] for kr, v in m2.items() if m.eval(v).as_long() > 0}
    chosen = {(row, k): [r for r in rs if z3.is_true(m.eval(cvar[(row, k, r)]))]
              for (row, k), rs in contacts.items()}
    out = Routing(placement.cell, nodes, vedges, rail_edges, pad_row, chosen,
                  vias=vias_out, m2=m2_out, seconds=time.time() - t0, stats=stats)
    out.metal2 = len(metal2_strips(out))
    check(placement, out, nets)
    return out


def _descend(s, cost, cell, nets, timeout_s):
    """First routing z3 finds, then up to IMPROVE_STEPS requests for one at least 10%
    cheaper, each given IMPROVE_S. A step count rather than a clock keeps the result the same
    on a slow machine unless a step times out. Returns (model, stats)."""
    t0 = time.time()
    s.set("timeout", int(timeout_s * 1000))
    res = s.check()
    if res != z3.sat:
        why = "no routing exists" if res == z3.unsat else f"z3 found none in {timeout_s:.0f}s"
        raise RouteError(f"{cell}: {why} for nets {nets}")
    best = s.model()
    first = time.time() - t0

    def price(m):
        return sum(w for b, w in cost if z3.is_true(m.eval(b, model_completion=True)))
    start = now = price(best)
    s.set("timeout", int(IMPROVE_S * 1000))
    for _ in range(IMPROVE_STEPS):
        s.add(z3.PbLe(cost, now - max(1, now // 10)))
        if s.check() != z3.sat:
            break
        best = s.model()
        now = price(best)
    stats = {"first_s": round(first, 2), "improve_s": round(time.time() - t0 - first, 2),
             "cost_first": start, "cost": now}
    return best, stats


def _metal2(s, val, m2, via, ve, K, R):
    """Via1 and Metal2 rules on the grid: Metal2 runs vertically in one slot column between
    two vias; its via pads are larger than a Metal1 node, so they clear their neighbours."""
    def get(d, k, r):
        return d.get((k, r))
    for (k, r), b in via.items():
        s.add(z3.Implies(b, z3.And(val[(k, r)] != 0, m2[(k, r)] == val[(k, r)])))
        # V1.b: no via on the next row of the same column
        if r + 1 < R:
            s.add(z3.Not(z3.And(b, via[(k, r + 1)])))
        # the 0.29 x 0.21 Metal1 via pad reaches within M1.b of all eight neighbours
        for dk in (-1, 1):
            for dr in (-1, 1):
                q = get(val, k + dk, r + dr)
                if q is not None:
                    s.add(z3.Implies(b, q == 0))
        for dr in (-1, 1):
            q = get(val, k, r + dr)
            if q is not None:
                e = ve[(k, r)] if dr == 1 else ve[(k, r - 1)]
                s.add(z3.Implies(b, z3.Or(q == 0, e)))
        # M1.d: a via pad never stands alone
        joins = [ve[(k, r)]] if r + 1 < R else []
        joins += [ve[(k, r - 1)]] if r != 0 else []
        joins += [val[(k + dk, r)] == val[(k, r)] for dk in (-1, 1) if (k + dk, r) in val]
        s.add(z3.Implies(b, z3.Or(joins)))
    for (k, r), v in m2.items():
        # a Metal2 strip ends on vias (so M2.d holds and nothing dangles)
        up = m2.get((k, r + 1))
        dn = m2.get((k, r - 1))
        cont = [via[(k, r)]]
        if up is not None and dn is not None:
            cont.append(z3.And(up == v, dn == v))
        s.add(z3.Implies(v != 0, z3.Or(cont)))
        # M2.d: a strip is never a lone via pad; it runs on to a second via
        s.add(z3.Implies(v != 0, z3.Or([q == v for q in (up, dn) if q is not None])))
        # M2.b: two nets never on neighbouring rows of a column
        if up is not None:
            s.add(z3.Or(v == 0, up == 0, v == up))
        # M2.b: nothing in the neighbouring slot columns within a row
        for dk in (-1, 1):
            for dr in (-1, 0, 1):
                q = m2.get((k + dk, r + dr))
                if q is not None:
                    s.add(z3.Or(v == 0, q == 0))


def metal2_strips(routing):
    """Maximal vertical Metal2 runs: (k, r_lo, r_hi, net)."""
    out = []
    for (k, r), net in sorted(routing.m2.items()):
        if routing.m2.get((k, r - 1)) == net:
            continue
        hi = r
        while routing.m2.get((k, hi + 1)) == net:
            hi += 1
        out.append((k, r, hi, net))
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
        if m2.get((k, r + 1)) == a:
            link(("m2", k, r), ("m2", k, r + 1))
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
