"""Transistor placement in um, with the minimum width (sites) proven by CP-SAT.

Each row (N bottom, P top) holds fingers in gate columns c = 0..G-1 at x positions xs[c].
A row's slot list alternates diffusion (even) and fingers (odd) as before: two fingers of a
row in adjacent columns abut and share the diffusion between them; a row left empty in a
column has no diffusion there (an Activ break). The pitch of two consecutive fingers of a row:
  0.31 (TIGHT_PITCH, Gat.b) when they share a node with no other connection (no contact),
  0.51 (CONT_PITCH) when they share a contacted node,
  1.02 (BREAK_PITCH) across a break (two contacted Activ ends and Act.b),
and a row empty around a column costs nothing there. The first and last gate sit EDGE_GATE
inside the cell edges. A column whose N and P fingers carry different gate nets is a split
column (poly cut between the rows), allowed in the models that say so.

Models (MODELS): the proof of a width is over one model; the generator tries them richest
first and records which one a cell was built from. Phase 1 proves the smallest width in sites
(every smaller width infeasible); phase 2 keeps it and orders the fingers for the router.
"""
import argparse
import math
import time
from collections import Counter, defaultdict
from dataclasses import dataclass, field

from ortools.sat.python import cp_model

from . import template
from .effort import Effort, EffortSpent, unlimited
from .netlist import Cell

ROWS = ("N", "P")
PHASE2_DET = 3.0   # deterministic-time budget (CP-SAT units) for the routability phase
# deterministic-time budget of one width's feasibility proof, and of one model's whole proof
# (all widths, olkeep/effort.py units): issue 14's olk_dom_and2_k (3-finger foot and output
# PMOS) needs 20 to prove model T infeasible at 10 sites (then 11 routes; with 10 / 15 the
# proof was UNKNOWN and the cell fell to model C, 12 sites)
PROOF_DET = 20.0
PROOF_UNITS = 30.0
# Every CP-SAT call runs on ONE worker with a deterministic-time limit, charged to the cell's
# work budget (olkeep/effort.py): the same answer on every machine. A proof that runs out of
# its budget is no proof: the model's width is UNKNOWN (ProofUnknown), never claimed optimal.
# Wall clock never decides a result: proofs and the routability phase are bounded by
# feasibility and deterministic time; this bound only stops a run gone wrong, and hitting it
# is an error (WallClockError), never a verdict that would differ on a loaded machine.
WALL_SAFETY_S = 3600.0
KIND_ROW = {"nmos": "N", "pmos": "P"}
TOL = 1e-6
U = template.XU
TIGHT = round(template.TIGHT_PITCH / U)
CONT = round(template.CONT_PITCH / U)
BREAK = round(template.BREAK_PITCH / U)
EDGE = round(template.EDGE_GATE / U)
SITE = round(template.SITE / U)
TRIPLE = TIGHT + CONT   # least span of three consecutive gate columns

# name -> (split columns allowed, uncontacted shared diffusion allowed)
MODELS = {"ST": (True, True), "T": (False, True), "S": (True, False), "C": (False, False)}
MODEL_TEXT = {"ST": "split gates + tight (uncontacted) stacks, no gate with both neighbours at the tight pitch",
              "T": "tight stacks as in ST, no split gates",
              "S": "split gates, every shared node contacted", "C": "one gate net per column, every node contacted"}
LADDER = ("ST", "T", "S", "C")


class PlaceError(ValueError):
    """A cell that cannot be placed, or whose optimum was not proven."""


class ProofUnknown(PlaceError):
    """A width neither proven feasible nor infeasible within the deterministic budget."""


class WallClockError(PlaceError):
    """A solver stopped by the wall-clock safety net: its answer would depend on the machine."""


@dataclass
class Finger:
    device: str
    index: int
    kind: str       # 'nmos' | 'pmos'
    gate: str
    left: str
    right: str
    w: float


@dataclass
class Placement:
    cell: str
    G: int          # gate columns (a column may be empty in a row, or in both: a break)
    rows: dict      # {'N': [slot0..slot2G], 'P': [...]}: even -> net or None, odd -> Finger or None
    sites: int
    status: str     # 'OPTIMAL'
    solve_s: float
    lower_bound: int  # bound on sites computed without the solver
    proof_s: float = 0.0
    extra: int = 0    # sites added beyond the proven minimum (never, today)
    xs: list = field(default_factory=list)     # gate column centres (um)
    model: str = "C"
    tight: set = field(default_factory=set)    # {(row, even slot)}: shared node with no contact
    tight_nets: set = field(default_factory=set)

    def split(self, k):
        """Gate column at odd slot k carries two gate nets (poly cut between the rows)."""
        n, p = self.rows["N"][k], self.rows["P"][k]
        return n is not None and p is not None and n.gate != p.gate


# ---------------------------------------------------------------- folding

def max_finger_w(kind):
    return {"nmos": template.N_W_MAX, "pmos": template.P_W_MAX}[kind]


def fold(dev):
    """Number of fingers of a device; raises if it fits no row."""
    if dev.kind not in KIND_ROW:
        raise PlaceError(f"device {dev.name}: kind {dev.kind!r} fits no row (nmos/pmos only)")
    if not dev.w > 0:
        raise PlaceError(f"device {dev.name}: width {dev.w} is not sized")
    nf = max(int(dev.fingers), math.ceil(dev.w / max_finger_w(dev.kind) - TOL))
    if dev.w / nf < template.W_MIN - TOL:
        raise PlaceError(f"device {dev.name}: {nf} fingers of {dev.w / nf:.3f} um are below "
                         f"W_MIN {template.W_MIN}")
    return nf


def fingers_of(cell):
    """One entry per finger: (device, index, kind, gate, d, s, w)."""
    out = []
    for dev in cell.devices:
        nf = fold(dev)
        for i in range(nf):
            out.append((dev.name, i, dev.kind, dev.g, dev.d, dev.s, round(dev.w / nf, 6)))
    return out


def tight_nets(fingers, pins=()):
    """Nets that may stay uncontacted: exactly two diffusion terminals, in one row, no gate,
    not a pin or rail. Abutted, such a node needs no Metal1."""
    terms = Counter()
    rows = defaultdict(set)
    gates = {f[3] for f in fingers}
    for f in fingers:
        for n in (f[4], f[5]):
            terms[n] += 1
            rows[n].add(f[2])
    skip = set(pins) | set(template.RAIL_NETS.values()) | gates
    return {n for n, k in terms.items() if k == 2 and len(rows[n]) == 1 and n not in skip
            and not any(f[4] == f[5] == n for f in fingers)}


# ---------------------------------------------------------------- bounds

def _trails(edges):
    """Minimum number of trails covering a multigraph's edges (sum over components)."""
    parent = {}

    def find(a):
        parent.setdefault(a, a)
        while parent[a] != a:
            parent[a] = parent[parent[a]]
            a = parent[a]
        return a

    deg = Counter()
    for a, b in edges:
        parent[find(a)] = find(b)
        deg[a] += 1
        deg[b] += 1
    odd = Counter(find(v) for v in deg if deg[v] % 2)
    comps = {find(v) for v in deg}
    return sum(max(1, odd[c] // 2) for c in comps)


def row_lower_x(fingers, kind, tight=True, tnets=frozenset()):
    """Smallest span (XU units, first to last gate) of one row: its fingers form at least
    _trails() abutted chains, joined by breaks; an abutment costs TIGHT at best (a tight net
    can be one abutment only), CONT otherwise."""
    edges = [(f[4], f[5]) for f in fingers if f[2] == kind]
    if not edges:
        return None
    t = _trails(edges)
    abut = len(edges) - t
    ntight = min(abut, sum(1 for n in tnets if any(n in e for e in edges))) if tight else 0
    return ntight * TIGHT + (abut - ntight) * CONT + (t - 1) * BREAK


def lower_bound(fingers, model="C", pins=()):
    """Sites bound without the solver: the longer row's smallest span plus both edges.
    Without split columns, a gate net also needs max(#N, #P fingers) columns."""
    split, tight = MODELS[model]
    tn = tight_nets(fingers, pins)
    span = max(x for x in (row_lower_x(fingers, k, tight, tn) for k in KIND_ROW) if x is not None)
    if not split:
        by_gate = defaultdict(Counter)
        for f in fingers:
            by_gate[f[3]][f[2]] += 1
        cols = sum(max(c.values()) for c in by_gate.values())
        span = max(span, (cols - 1) * (TIGHT if tight else CONT))
    return math.ceil((span + 2 * EDGE) / SITE)


def max_columns(fingers):
    """Columns enough for any placement: every finger its own column plus a break each."""
    return 2 * max(sum(1 for f in fingers if f[2] == k) for k in KIND_ROW) + \
        min(sum(1 for f in fingers if f[2] == k) for k in KIND_ROW)


# ---------------------------------------------------------------- model

class _Model:
    """x[f,c] finger f in column c, o[f] orientation (True: drain left), y[row,slot,net] the
    diffusion net at a slot, X[c] the column's x (XU units), t[row,c] the fingers in columns
    c-1 and c of a row abut on an uncontacted node."""

    def __init__(self, fingers, ncols, width_sites, model, pins):
        m = self.m = cp_model.CpModel()
        self.fingers, self.ncols = fingers, ncols
        split, tight = MODELS[model]
        F, C = range(len(fingers)), range(ncols)
        self.x = {(f, c): m.NewBoolVar(f"x{f}_{c}") for f in F for c in C}
        self.o = [m.NewBoolVar(f"o{f}") for f in F]
        self.col = [m.NewIntVar(0, ncols - 1, f"col{f}") for f in F]
        for f in F:
            m.AddExactlyOne(self.x[f, c] for c in C)
            m.Add(self.col[f] == sum(c * self.x[f, c] for c in C))
        rowf = {r: [f for f in F if KIND_ROW[fingers[f][2]] == r] for r in ROWS}
        self.rowf = rowf
        self.occ = {}
        for r in ROWS:
            for c in C:
                o = self.occ[r, c] = m.NewBoolVar(f"occ{r}{c}")
                m.Add(o == sum(self.x[f, c] for f in rowf[r]))
        # diffusion net per slot: a finger asserts its terminal nets on both sides, so two
        # fingers of a row in adjacent columns share the net between them
        self.y = {}
        for r in ROWS:
            nets = sorted({n for f in rowf[r] for n in fingers[f][4:6]})
            for s in range(ncols + 1):
                ys = {n: m.NewBoolVar(f"y{r}{s}{n}") for n in nets}
                self.y.update({(r, s, n): v for n, v in ys.items()})
                if ys:
                    m.AddAtMostOne(ys.values())
            for f in rowf[r]:
                d, s_ = fingers[f][4], fingers[f][5]
                for c in C:
                    x, o = self.x[f, c], self.o[f]
                    m.AddBoolOr([x.Not(), o.Not(), self.y[r, c, d]])
                    m.AddBoolOr([x.Not(), o.Not(), self.y[r, c + 1, s_]])
                    m.AddBoolOr([x.Not(), o, self.y[r, c, s_]])
                    m.AddBoolOr([x.Not(), o, self.y[r, c + 1, d]])
        # gate nets per column and row; one net per column unless split columns are allowed
        gates = sorted({f[3] for f in fingers})
        self.g = {}
        for r in ROWS:
            for c in C:
                for n in gates:
                    fs = [f for f in rowf[r] if fingers[f][3] == n]
                    v = self.g[r, c, n] = m.NewBoolVar(f"g{r}{c}{n}")
                    m.Add(v == sum(self.x[f, c] for f in fs))
        self.split = {}
        for c in C:
            s = self.split[c] = m.NewBoolVar(f"split{c}")
            if not split:
                m.Add(s == 0)
            same = []
            for n in gates:
                both = m.NewBoolVar("")
                m.AddBoolAnd([self.g["N", c, n], self.g["P", c, n]]).OnlyEnforceIf(both)
                m.AddBoolOr([self.g["N", c, n].Not(), self.g["P", c, n].Not(), both])
                same.append(both)
            # split <=> both rows used with different gate nets
            m.AddBoolAnd([self.occ["N", c], self.occ["P", c]]).OnlyEnforceIf(s)
            m.AddBoolOr([s, self.occ["N", c].Not(), self.occ["P", c].Not()] + same)
            for v in same:
                m.AddImplication(v, s.Not())
        # uncontacted abutment: allowed on a tight net (taken or not: a gate between two
        # gates at the tight pitch has no room for its contact pad, see below)
        tn = tight_nets(fingers, pins) if tight else set()
        self.t = {}
        for r in ROWS:
            for c in range(1, ncols):
                t = self.t[r, c] = m.NewBoolVar(f"t{r}{c}")
                lits = [self.y[r, c, n] for n in sorted(tn) if (r, c, n) in self.y]
                both = [self.occ[r, c - 1], self.occ[r, c]]
                if not lits:
                    m.Add(t == 0)
                    continue
                on = m.NewBoolVar("")
                m.AddBoolOr(lits).OnlyEnforceIf(on)
                for v in lits:
                    m.AddImplication(v, on)
                m.AddBoolAnd(both + [on]).OnlyEnforceIf(t)
        # x positions: monotone, edges, and per row the pitch to the previous finger
        W = width_sites * SITE
        X = self.X = [m.NewIntVar(EDGE, W - EDGE, f"X{c}") for c in C]
        for c in range(1, ncols):
            m.Add(X[c] >= X[c - 1])
        if not tight:   # every pitch is a multiple of CONT: gates sit on that lattice
            for c in C:
                k = m.NewIntVar(0, (W - 2 * EDGE) // CONT, f"k{c}")
                m.Add(X[c] == EDGE + CONT * k)
        self.used = {}
        for c in C:
            u = self.used[c] = m.NewBoolVar(f"u{c}")
            m.AddBoolOr([self.occ["N", c], self.occ["P", c]]).OnlyEnforceIf(u)
            m.AddImplication(self.occ["N", c], u)
            m.AddImplication(self.occ["P", c], u)
        m.Add(self.used[0] == 1)
        # an unused column is a break for both rows between used ones, or in the unused tail
        self.tail = [m.NewBoolVar(f"tail{c}") for c in C]
        for c in C:
            m.AddImplication(self.tail[c], self.used[c].Not())
            if c + 1 < ncols:
                m.AddImplication(self.tail[c], self.tail[c + 1])
            if c > 0:
                # a middle empty column sits between two used ones
                m.AddBoolOr([self.used[c], self.tail[c], self.used[c - 1]])
                m.Add(X[c] == X[c - 1]).OnlyEnforceIf(self.used[c].Not())
                # two poly lines keep Gat.b; without tight stacks every gate sits at the
                # contacted pitch from the one before
                m.Add(X[c] - X[c - 1] >= (TIGHT if tight else CONT)).OnlyEnforceIf(self.used[c])
            if c > 1 and tight:
                # a gate column's two neighbours are never both at the tight pitch: three
                # contact pads in the channel need 2 x (POLY_PAD + Gat.b) between the outer lines
                m.Add(X[c] - X[c - 2] >= TRIPLE).OnlyEnforceIf([self.used[c], self.used[c - 1]])
                if c > 2:   # across an empty column (it copies the x before it)
                    m.Add(X[c] - X[c - 3] >= TRIPLE).OnlyEnforceIf([self.used[c], self.used[c - 1].Not()])
            if c + 1 < ncols:
                m.AddBoolOr([self.used[c], self.tail[c], self.used[c + 1]])
        BIG = W
        for r in ROWS:
            if not rowf[r]:
                continue
            last = None   # x of the row's last finger in columns < c (or -BIG)
            for c in C:
                if c > 0:
                    adj = m.NewBoolVar("")
                    m.AddBoolAnd([self.occ[r, c - 1], self.occ[r, c]]).OnlyEnforceIf(adj)
                    m.AddBoolOr([adj, self.occ[r, c - 1].Not(), self.occ[r, c].Not()])
                    m.Add(X[c] - X[c - 1] >= TIGHT).OnlyEnforceIf([adj, self.t[r, c]])
                    m.Add(X[c] - X[c - 1] >= CONT).OnlyEnforceIf([adj, self.t[r, c].Not()])
                    m.Add(X[c] - last >= BREAK).OnlyEnforceIf([self.occ[r, c], adj.Not()])
                cur = m.NewIntVar(-BIG, W, f"last{r}{c}")
                m.Add(cur == X[c]).OnlyEnforceIf(self.occ[r, c])
                if last is None:
                    m.Add(cur == -BIG).OnlyEnforceIf(self.occ[r, c].Not())
                else:
                    m.Add(cur == last).OnlyEnforceIf(self.occ[r, c].Not())
                last = cur
        self._break_symmetry()

    def _break_symmetry(self):
        # fingers that differ only by device name/index are interchangeable: order them
        cls = defaultdict(list)
        for f, (_, _, kind, g, d, s, w) in enumerate(self.fingers):
            cls[(kind, g, frozenset((d, s)), w)].append(f)
        for fs in cls.values():
            for a, b in zip(fs, fs[1:]):
                self.m.Add(self.col[a] < self.col[b])
        for f, fg in enumerate(self.fingers):
            if fg[4] == fg[5]:
                self.m.Add(self.o[f] == 1)

    def solve(self, det_time, effort=None):
        effort = effort or unlimited()
        s = cp_model.CpSolver()
        s.parameters.max_time_in_seconds = WALL_SAFETY_S
        s.parameters.num_workers = 1
        s.parameters.max_deterministic_time = effort.det(det_time)
        st = s.Solve(self.m)
        effort.spend_det(s.deterministic_time)
        if st == cp_model.UNKNOWN and s.WallTime() >= WALL_SAFETY_S * 0.99:
            raise WallClockError(f"CP-SAT stopped by the {WALL_SAFETY_S:.0f} s wall-clock safety net")
        return s, st

    def read(self, s):
        cols = [s.Value(v) for v in self.col]
        orient = [bool(s.Value(v)) for v in self.o]
        used = [s.Value(self.used[c]) or not s.Value(self.tail[c]) for c in range(self.ncols)]
        G = max(c for c in range(self.ncols) if used[c]) + 1
        tset = {(r, c) for (r, c), v in self.t.items() if s.Value(v)}
        return cols, orient, G, tset


def _routability(mod, pins):
    """Phase 2 objective: short nets (columns spanned), few Metal1 terminals, few split
    columns, and columns whose gate is one net in both rows (one poly line, one contact)."""
    m = mod.m
    C = mod.ncols
    rails = set(template.RAIL_NETS.values())
    pos = defaultdict(list)
    for (r, s, n), v in mod.y.items():
        pos[n].append((v, 2 * s))
    for (r, c, n), v in mod.g.items():
        pos[n].append((v, 2 * c + 1))
    span, terms = [], []
    for n, occ in pos.items():
        if n in rails:
            continue
        lo, hi = m.NewIntVar(0, 2 * C, f"lo{n}"), m.NewIntVar(0, 2 * C, f"hi{n}")
        for v, p in occ:
            m.Add(lo <= p).OnlyEnforceIf(v)
            m.Add(hi >= p).OnlyEnforceIf(v)
        sp = m.NewIntVar(0, 2 * C, f"sp{n}")
        m.Add(sp >= hi - lo)
        span.append(sp)
        terms += [v for v, _ in occ]
    both = []
    for c in range(C):
        b = m.NewBoolVar(f"both{c}")
        m.AddBoolAnd([mod.occ["N", c], mod.occ["P", c], mod.split[c].Not()]).OnlyEnforceIf(b)
        both.append(b)
    m.Minimize(sum(span) + 4 * sum(terms) - 4 * sum(both) + 12 * sum(mod.split.values()))


def _solve_width(fingers, W, model, pins, effort, det_time, phase2=False):
    mod = _Model(fingers, max_columns(fingers), W, model, pins)
    if phase2:
        _routability(mod, pins)
    return mod, *mod.solve(det_time, effort)


def _positions(fingers, cols, orient, G, tight):
    """Left-packed x (XU) of each column under the pitch rules, with the tight nodes the
    solver chose ({(row, column)}: the row's fingers in columns c-1 and c abut uncontacted)."""
    rows = {r: [None] * G for r in ROWS}
    for f, c in enumerate(cols):
        rows[KIND_ROW[fingers[f][2]]][c] = f
    X = [EDGE] * G
    minp = TIGHT if tight is not None else CONT
    for c in range(1, G):
        used = any(rows[r][c] is not None for r in ROWS)
        if not used:
            X[c] = X[c - 1]
            continue
        need = X[c - 1] + minp
        if tight is not None:
            prev_used = [k for k in range(c) if any(rows[r][k] is not None for r in ROWS)]
            if len(prev_used) >= 2:
                need = max(need, X[prev_used[-2]] + TRIPLE)
        for r in ROWS:
            if rows[r][c] is None:
                continue
            prev = [k for k in range(c) if rows[r][k] is not None]
            if not prev:
                continue
            k = prev[-1]
            if k == c - 1:
                need = max(need, X[k] + (TIGHT if (r, c) in (tight or ()) else CONT))
            else:
                need = max(need, X[k] + BREAK)
        X[c] = need
    return X


def _build(cell_name, fingers, cols, orient, G, W, status, solve_s, lb, model, pins, tset):
    rows = {r: [None] * (2 * G + 1) for r in ROWS}
    for f, (dev, i, kind, g, d, s, w) in enumerate(fingers):
        left, right = (d, s) if orient[f] else (s, d)
        row, c = rows[KIND_ROW[kind]], cols[f]
        row[2 * c + 1] = Finger(dev, i, kind, g, left, right, w)
        row[2 * c], row[2 * c + 2] = left, right
    X = _positions(fingers, cols, orient, G, tset if MODELS[model][1] else None)
    slack = W * SITE - (X[-1] + EDGE) - EDGE
    shift = slack // 2 if slack > 0 else 0
    xs = [round((x + shift) * U, 3) for x in X]
    tn = tight_nets(fingers, pins) if MODELS[model][1] else set()
    tight = {(r, 2 * c) for r, c in tset}
    return Placement(cell_name, G, rows, W, status, round(solve_s, 3), lb, xs=xs, model=model,
                     tight=tight, tight_nets=tn)


def prove(cell: Cell, model="ST", effort=None):
    """(proven minimum sites, fingers, lower bound, proof seconds) for one model. Raises
    ProofUnknown when a width is left undecided by its deterministic budget."""
    effort = effort or unlimited()
    cap = Effort(min(PROOF_UNITS, effort.left))
    try:
        return _prove(cell, model, cap)
    finally:
        effort.spend_det(cap.used)


def _prove(cell, model, effort):
    t0 = time.perf_counter()
    fingers = fingers_of(cell)
    if not fingers:
        raise PlaceError(f"cell {cell.name}: no devices to place")
    lb = lower_bound(fingers, model, cell.pins)
    W = lb
    while True:
        try:
            mod, s, st = _solve_width(fingers, W, model, cell.pins, effort, PROOF_DET)
        except EffortSpent as e:
            raise ProofUnknown(f"cell {cell.name}: minimum width not proven: model {model}, "
                               f"UNKNOWN at {W} sites ({e})") from None
        except WallClockError as e:
            raise WallClockError(f"cell {cell.name}: minimum width not proven: {e}") from None
        if st in (cp_model.OPTIMAL, cp_model.FEASIBLE):
            return W, fingers, lb, time.perf_counter() - t0
        if st != cp_model.INFEASIBLE:
            raise ProofUnknown(f"cell {cell.name}: minimum width not proven: model {model}, "
                               f"{s.StatusName(st)} at {W} sites (deterministic budget "
                               f"{PROOF_DET:g} per width, {effort.total:g} per model)")
        W += 1
        if W > lb + 4 * len(fingers) + 4:
            raise AssertionError("no feasible width: the model is wrong")


def place(cell: Cell, model="ST", effort=None, extra=0) -> Placement:
    """Proven-minimum width in `model`, then an arrangement at that width for the router."""
    t0 = time.perf_counter()
    effort = effort or unlimited()
    W, fingers, lb, proof_s = prove(cell, model, effort)
    mod, s, st = _solve_width(fingers, W + extra, model, cell.pins, effort, PHASE2_DET, phase2=True)
    if st not in (cp_model.OPTIMAL, cp_model.FEASIBLE):
        mod, s, st = _solve_width(fingers, W + extra, model, cell.pins, effort, PROOF_DET)
    cols, orient, G, tset = mod.read(s)
    p = _build(cell.name, fingers, cols, orient, G, W + extra, "OPTIMAL",
               time.perf_counter() - t0, lb, model, cell.pins, tset)
    p.extra, p.proof_s = extra, round(proof_s, 3)
    check(p, cell)
    return p


def placements(cell: Cell, model="ST", limit=6, effort=None):
    """Up to `limit` placements at the proven-minimum width of `model`, best for routing
    first, each with a gate pattern (gate net per column and row) the earlier ones did not
    have. Deterministic: one worker, deterministic-time limits."""
    t0 = time.perf_counter()
    effort = effort or unlimited()
    W, fingers, lb, proof_s = prove(cell, model, effort)
    mod = _Model(fingers, max_columns(fingers), W, model, cell.pins)
    _routability(mod, cell.pins)
    for _ in range(limit):
        s, st = mod.solve(PHASE2_DET, effort)
        if st not in (cp_model.OPTIMAL, cp_model.FEASIBLE):
            return
        cols, orient, G, tset = mod.read(s)
        p = _build(cell.name, fingers, cols, orient, G, W, "OPTIMAL", time.perf_counter() - t0,
                   lb, model, cell.pins, tset)
        p.proof_s = round(proof_s, 3)
        check(p, cell)
        yield p
        lits = []
        for c in range(mod.ncols):
            for r in ROWS:
                gate = next((n for (rr, cc, n), v in mod.g.items() if rr == r and cc == c and s.Value(v)), None)
                lits.append(mod.g[r, c, gate] if gate is not None else mod.occ[r, c].Not())
        mod.m.AddBoolOr([v.Not() for v in lits])
        mirror = []   # the mirror image has the same poly problem: exclude it too
        for c in range(G):
            for r in ROWS:
                gate = next((n for (rr, cc, n), v in mod.g.items() if rr == r and cc == G - 1 - c and s.Value(v)), None)
                mirror.append(mod.g[r, c, gate] if gate is not None else mod.occ[r, c].Not())
        mod.m.AddBoolOr([v.Not() for v in mirror])


# ---------------------------------------------------------------- independent check

def check(p: Placement, cell: Cell):
    """Verify a placement against the cell and the pitch rules, independently of the model."""
    def bad(msg):
        raise PlaceError(f"cell {cell.name}: {msg}")

    split_ok, tight_ok = MODELS[p.model]
    tn = tight_nets(fingers_of(cell), cell.pins) if tight_ok else set()
    seen = defaultdict(list)
    if len(p.xs) != p.G or any(b < a for a, b in zip(p.xs, p.xs[1:])):
        bad(f"column positions {p.xs} not one per column in order")
    for r in ROWS:
        row = p.rows[r]
        if len(row) != 2 * p.G + 1:
            bad(f"row {r} has {len(row)} slots, expected {2 * p.G + 1}")
        prev = None
        for k in range(1, len(row), 2):
            f = row[k]
            if f is None:
                continue
            if not isinstance(f, Finger):
                bad(f"row {r} slot {k} holds {f!r}, not a Finger")
            if KIND_ROW.get(f.kind) != r:
                bad(f"{f.device}.{f.index} ({f.kind}) in row {r}")
            if row[k - 1] != f.left or row[k + 1] != f.right:
                bad(f"{f.device}.{f.index} terminals {f.left}/{f.right} vs diffusion "
                    f"{row[k - 1]}/{row[k + 1]} at slot {k}")
            x = p.xs[k // 2]
            if prev is None:
                need, what = template.EDGE_GATE, "edge"
                gap = x
            else:
                gap = x - p.xs[prev // 2]
                if prev == k - 2:
                    t = (r, k - 1) in p.tight
                    if t and row[k - 1] not in tn:
                        bad(f"row {r} slot {k - 1}: {row[k - 1]} marked uncontacted but has other connections")
                    need, what = (template.TIGHT_PITCH, "tight") if t else (template.CONT_PITCH, "contacted")
                else:
                    need, what = template.BREAK_PITCH, "break"
            if gap < need - TOL:
                bad(f"row {r} slot {k}: pitch {gap:.3f} below the {what} pitch {need}")
            prev = k
            seen[f.device].append(f)
        if prev is not None and p.sites * template.SITE - p.xs[prev // 2] < template.EDGE_GATE - TOL:
            bad(f"row {r}: last gate too near the right edge")
        for k in range(0, len(row), 2):
            touch = (k > 0 and row[k - 1] is not None) or (k + 1 < len(row) and row[k + 1] is not None)
            if touch != (row[k] is not None):
                bad(f"row {r} slot {k}: diffusion {row[k]!r} but touched={touch}")
    used = [i for i in range(p.G) if any(p.rows[r][2 * i + 1] is not None for r in ROWS)]
    minp = template.TIGHT_PITCH if tight_ok else template.CONT_PITCH
    for a, b in zip(used, used[1:]):
        if p.xs[b] - p.xs[a] < minp - TOL:
            bad(f"columns {a}, {b}: pitch {p.xs[b] - p.xs[a]:.3f} below {minp}")
    for a, b, c in zip(used, used[1:], used[2:]):
        if tight_ok and p.xs[c] - p.xs[a] < TRIPLE * U - TOL:
            bad(f"columns {a}..{c}: both neighbours of {b} at the tight pitch")
    for k in range(1, 2 * p.G + 1, 2):
        if p.split(k) and not split_ok:
            bad(f"gate column {k // 2}: N gate {p.rows['N'][k].gate} != P gate "
                f"{p.rows['P'][k].gate} in model {p.model}")
    for dev in cell.devices:
        fs = seen.pop(dev.name, [])
        nf = fold(dev)
        if sorted(f.index for f in fs) != list(range(nf)):
            bad(f"device {dev.name}: fingers {sorted(f.index for f in fs)}, expected {nf}")
        if abs(sum(f.w for f in fs) - dev.w) > 1e-3:
            bad(f"device {dev.name}: finger widths sum to {sum(f.w for f in fs)}, not {dev.w}")
        for f in fs:
            if f.kind != dev.kind or f.gate != dev.g or sorted((f.left, f.right)) != sorted((dev.d, dev.s)):
                bad(f"device {dev.name} finger {f.index}: {f} does not match the netlist")
            if f.w > max_finger_w(dev.kind) + TOL or f.w < template.W_MIN - TOL:
                bad(f"device {dev.name} finger {f.index}: width {f.w} out of range")
    if seen:
        bad(f"fingers of unknown devices {sorted(seen)}")
    if p.lower_bound > p.sites:
        bad(f"lower bound {p.lower_bound} > sites {p.sites}")


# ---------------------------------------------------------------- text / CLI

def render(p: Placement):
    """Rows as text, P on top: '|' no finger, 'net [dev gate] net', '~' uncontacted node."""
    lines = []
    for r in ("P", "N"):
        parts = []
        for k, v in enumerate(p.rows[r]):
            if k % 2:
                parts.append(f"[{v.device}.{v.index}:{v.gate}]" if v else " | ")
            else:
                parts.append("~" if (r, k) in p.tight else (v if v is not None else "."))
        lines.append(f"{r}: " + " ".join(parts))
    lines.append("x: " + " ".join(f"{x:.3f}" for x in p.xs))
    lines.append(f"model={p.model} G={p.G} sites={p.sites} status={p.status} solve={p.solve_s:.2f}s "
                 f"lower_bound={p.lower_bound} proof={p.proof_s:.2f}s")
    return "\n".join(lines)


def _report(path):
    from . import lab
    rows = ["# Placement: proven minimum widths", "",
            "Regenerate: `.venv/bin/python -m olkeep.place --report`", "",
            "Per cell: `.venv/bin/python -m olkeep.place <lab> <cell> [--model M]` prints the rows.",
            "Positions are in um (olkeep/place.py): gates share a contacted diffusion at 0.51, an "
            "uncontacted one (a node with no other connection) at 0.31, a break costs 1.02, edges "
            "0.515. Each column gives the proven minimum width in sites of one model; a proof "
            "is the smallest width W with every narrower one infeasible. Models: " +
            "; ".join(f"{k} = {v}" for k, v in MODEL_TEXT.items()) + ". The bound is computed "
            "without the solver (row spans of diffusion trails). Which model a reference cell "
            "is built from (the richest one whose placement routes) is in reports/widths.md.", "",
            "| lab | cell | devices | fingers | " + " | ".join(f"{m} sites (bound, proof s)" for m in LADDER) + " |",
            "|---|---|---|---|" + "---|" * len(LADDER)]
    for name in lab.all_labs():
        for lc in lab.load_lab(name).cells:
            cell = lab.load_cell(name, lc.name)
            nf = len(fingers_of(cell))
            cols = []
            for m in LADDER:
                try:
                    W, _, lb, ps = prove(cell, m, Effort(PROOF_UNITS))
                    cols.append(f"{W} ({lb}, {ps:.2f})")
                except PlaceError as e:   # reported, not hidden: the proof ran out of its budget
                    cols.append("not proven: " + str(e).split(": ", 1)[-1][:60])
            rows.append(f"| {name} | {cell.name} | {len(cell.devices)} | {nf} | " + " | ".join(cols) + " |")
            print(rows[-1], flush=True)
    with open(path, "w") as fh:
        fh.write("\n".join(rows) + "\n")


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m olkeep.place", description=__doc__.split("\n")[0])
    ap.add_argument("lab", nargs="?")
    ap.add_argument("cell", nargs="?")
    ap.add_argument("--report", action="store_true", help="write reports/placement.md for all labs")
    ap.add_argument("--model", default="ST", choices=sorted(MODELS))
    a = ap.parse_args(argv)
    if a.report:
        _report("reports/placement.md")
        return
    if not a.lab:
        ap.error("give a lab (and optionally a cell) or --report")
    from . import lab
    names = [a.cell] if a.cell else [lc.name for lc in lab.load_lab(a.lab).cells]
    for n in names:
        cell = lab.load_cell(a.lab, n)
        print(f"== {cell.name}")
        print(render(place(cell, a.model)))


if __name__ == "__main__":
    main()
