"""Transistor placement on Olkeep's slot grid, with the minimum width proven by CP-SAT.

Each row (N bottom, P top) is a list of slots on one x grid: even slots hold diffusion,
odd slots are gate columns. A finger sits in one gate column; fingers in adjacent
columns of a row share the diffusion slot between them, so their terminals there must
be the same net. A column used in both rows carries one poly line, so one gate net.
Phase 1 minimises the number of gate columns G and must prove it optimal; phase 2
keeps G and shortens nets for the router.
"""
import argparse
import math
import time
from collections import Counter, defaultdict
from dataclasses import dataclass

from ortools.sat.python import cp_model

from .. import template
from ..netlist import Cell

ROWS = ("N", "P")
PHASE2_DET = 3.0   # deterministic-time budget (CP-SAT units) for the routability phase
# Wall clock never decides a result: proofs and the routability phase are bounded by
# feasibility and deterministic time; this bound only stops a run gone wrong, and hitting it
# is an error (WallClockError), never a verdict that would differ on a loaded machine.
WALL_SAFETY_S = 3600.0
KIND_ROW = {"nmos": "N", "pmos": "P"}
TOL = 1e-6


from ..place import PROOF_DET, PlaceError, WallClockError  # noqa: E402  (one set of errors for both)
from ..effort import EffortSpent, unlimited  # noqa: E402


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
    G: int          # gate columns
    rows: dict      # {'N': [slot0..slot2G], 'P': [...]}: even -> net or None, odd -> Finger or None
    sites: int      # template.width_sites(2*G+1)
    status: str     # 'OPTIMAL'
    solve_s: float
    lower_bound: int  # bound on G computed without the solver
    proof_s: float = 0.0  # part of solve_s spent proving G (the rest improves routability)
    extra: int = 0  # gate columns added beyond the proven minimum G - extra for routing


# ---------------------------------------------------------------- folding

def max_finger_w(kind):
    return {"nmos": template.N_W_MAX, "pmos": template.P_W_MAX}[kind]


def fold(dev):
    """Number of fingers of a device (rule b); raises if it fits no row."""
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


def lower_bound(fingers):
    """G bound without the solver.

    Every column has one gate net, so gate net n needs max(#N fingers, #P fingers with
    gate n) columns. A row's fingers form abutted chains (trails in its diffusion
    graph), and consecutive chains are separated by at least one empty column.
    """
    by_gate = defaultdict(Counter)
    for f in fingers:
        by_gate[f[3]][f[2]] += 1
    gate_lb = sum(max(c.values()) for c in by_gate.values())
    row_lb = 0
    for kind in KIND_ROW:
        edges = [(f[4], f[5]) for f in fingers if f[2] == kind]
        if edges:
            row_lb = max(row_lb, len(edges) + _trails(edges) - 1)
    return max(gate_lb, row_lb)


def greedy_upper(fingers):
    """A feasible G: each row chained greedily, the N and P rows in disjoint columns."""
    total = 0
    for kind in KIND_ROW:
        todo = [f for f in fingers if f[2] == kind]
        if not todo:
            continue
        cols, end = 0, None
        while todo:
            nxt = next((f for f in todo if end in (f[4], f[5])), None)
            if nxt is None:
                nxt = todo[0]
                cols += 1 if end is not None else 0   # break column
                end = nxt[5]
            else:
                end = nxt[5] if nxt[4] == end else nxt[4]
            todo.remove(nxt)
            cols += 1
        total += cols
    return total


# ---------------------------------------------------------------- model

class _Model:
    """Boolean column assignment x[f,c], orientation o[f] (True: drain left), and the
    diffusion net of each row slot y[row,slot,net]."""

    def __init__(self, fingers, ncols):
        m = self.m = cp_model.CpModel()
        self.fingers, self.ncols = fingers, ncols
        F, C = range(len(fingers)), range(ncols)
        self.x = {(f, c): m.NewBoolVar(f"x{f}_{c}") for f in F for c in C}
        self.o = [m.NewBoolVar(f"o{f}") for f in F]
        self.col = [m.NewIntVar(0, ncols - 1, f"col{f}") for f in F]
        for f in F:
            m.AddExactlyOne(self.x[f, c] for c in C)
            m.Add(self.col[f] == sum(c * self.x[f, c] for c in C))
        rowf = {r: [f for f in F if KIND_ROW[fingers[f][2]] == r] for r in ROWS}
        self.rowf = rowf
        for r in ROWS:
            for c in C:
                m.AddAtMostOne(self.x[f, c] for f in rowf[r])
        # diffusion net per slot: a finger asserts its terminal nets on both sides
        self.y = {}
        for r in ROWS:
            nets = sorted({n for f in rowf[r] for n in fingers[f][4:6]})
            for s in range(ncols + 1):
                ys = {n: m.NewBoolVar(f"y{r}{s}{n}") for n in nets}
                self.y.update({(r, s, n): v for n, v in ys.items()})
                if ys:
                    m.AddAtMostOne(ys.values())
            for f in rowf[r]:
                _, _, _, _, d, s_, _ = fingers[f]
                for c in C:
                    x, o = self.x[f, c], self.o[f]
                    m.AddBoolOr([x.Not(), o.Not(), self.y[r, c, d]])
                    m.AddBoolOr([x.Not(), o.Not(), self.y[r, c + 1, s_]])
                    m.AddBoolOr([x.Not(), o, self.y[r, c, s_]])
                    m.AddBoolOr([x.Not(), o, self.y[r, c + 1, d]])
        # rule (a): one gate net per column
        gates = sorted({f[3] for f in fingers})
        self.g = {}
        for c in C:
            gs = {n: m.NewBoolVar(f"g{c}{n}") for n in gates}
            self.g.update({(c, n): v for n, v in gs.items()})
            m.AddAtMostOne(gs.values())
            for f in F:
                m.AddImplication(self.x[f, c], gs[fingers[f][3]])
        self._chains()
        self._break_symmetry()

    def _chains(self):
        # redundant: a row's occupied columns form runs (abutted chains); each run is one
        # trail of the row's diffusion graph, so a row has at least _trails() runs
        m = self.m
        self.occ = {}
        for r in ROWS:
            fs = self.rowf[r]
            if not fs:
                continue
            for c in range(self.ncols):
                o = self.occ[r, c] = m.NewBoolVar(f"occ{r}{c}")
                m.Add(o == sum(self.x[f, c] for f in fs))
            m.Add(sum(self.occ[r, c] for c in range(self.ncols)) == len(fs))
            starts = []
            for c in range(self.ncols):
                st = m.NewBoolVar(f"st{r}{c}")
                if c == 0:
                    m.Add(st == self.occ[r, 0])
                else:
                    m.AddBoolAnd([self.occ[r, c], self.occ[r, c - 1].Not()]).OnlyEnforceIf(st)
                    m.AddBoolOr([self.occ[r, c].Not(), self.occ[r, c - 1], st])
                starts.append(st)
            m.Add(sum(starts) >= _trails([(self.fingers[f][4], self.fingers[f][5]) for f in fs]))

    def _break_symmetry(self):
        # fingers that differ only by device name/index are interchangeable: order them
        cls = defaultdict(list)
        for f, (_, _, kind, g, d, s, w) in enumerate(self.fingers):
            cls[(kind, g, frozenset((d, s)), w)].append(f)
        for fs in cls.values():
            for a, b in zip(fs, fs[1:]):
                self.m.Add(self.col[a] < self.col[b])
        # mirror image: the class of finger 0 (positions p) maps to G-1-p, so one of the
        # two images has min+max <= G-1
        c0 = next(fs for fs in cls.values() if 0 in fs)
        self.m.Add(self.col[c0[0]] + self.col[c0[-1]] <= self.ncols - 1)
        # a finger whose two terminals are one net gains nothing from flipping
        for f, fg in enumerate(self.fingers):
            if fg[4] == fg[5]:
                self.m.Add(self.o[f] == 1)

    def solve(self, time_limit, workers, det_time=None, effort=None):
        # one worker and a deterministic limit charged to the cell's budget: same answer anywhere
        effort = effort or unlimited()
        s = cp_model.CpSolver()
        s.parameters.max_time_in_seconds = time_limit
        s.parameters.num_workers = 1
        s.parameters.max_deterministic_time = effort.det(det_time if det_time is not None else PROOF_DET)
        st = s.Solve(self.m)
        effort.spend_det(s.deterministic_time)
        if st == cp_model.UNKNOWN and s.WallTime() >= time_limit * 0.99:
            raise WallClockError(f"CP-SAT stopped by the {time_limit:.0f} s wall-clock safety net")
        return s, st

    def hint(self, cols, orient):
        for f in range(len(self.fingers)):
            for c in range(self.ncols):
                self.m.AddHint(self.x[f, c], cols[f] == c)
            self.m.AddHint(self.o[f], orient[f])

    def read(self, s):
        cols = [s.Value(v) for v in self.col]
        orient = [bool(s.Value(v)) for v in self.o]
        return cols, orient


def _minimise_columns(fingers, lb, ub, time_limit, workers, effort=None):
    """Try G = lb, lb+1, ... with exactly G columns. Every G below the answer is proven
    infeasible, so the first feasible G is the proven optimum. Small fixed-G models
    find and refute far faster than one model minimising G over ub columns."""
    t_end = time.perf_counter() + time_limit
    for G in range(lb, ub + 1):
        left = t_end - time.perf_counter()
        if left <= 0:
            return G, "UNKNOWN", None
        mod = _Model(fingers, G)
        try:
            s, st = mod.solve(left, workers, effort=effort)
        except EffortSpent:
            return G, "UNKNOWN", None
        if st == cp_model.INFEASIBLE:
            continue
        if st in (cp_model.OPTIMAL, cp_model.FEASIBLE):
            return G, "OPTIMAL", mod.read(s)
        return G, s.StatusName(st), None
    # the greedy placement realises ub, so the loop always ends above
    raise AssertionError("greedy upper bound was not feasible")


def _route_friendly(fingers, G, start, time_limit, workers, effort=None):
    """Keep G; minimise the slot span of every signal net and favour P-over-N gates."""
    mod = _Model(fingers, G)
    m = mod.m
    # no hint from phase 1 (whose parallel workers may return any feasible layout): the
    # layout must be the same on every machine, so this phase is deterministic
    L = 2 * G
    span = []
    rails = set(template.RAIL_NETS.values())  # rails are reached vertically; span is free
    pos = defaultdict(list)   # net -> [(literal, slot)]
    for (r, s, n), v in mod.y.items():
        pos[n].append((v, 2 * s))
    for (c, n), v in mod.g.items():
        pos[n].append((v, 2 * c + 1))
    for n, occ in pos.items():
        if n in rails:
            continue
        lo, hi = m.NewIntVar(0, L, f"lo{n}"), m.NewIntVar(0, L, f"hi{n}")
        for v, p in occ:
            m.Add(lo <= p).OnlyEnforceIf(v)
            m.Add(hi >= p).OnlyEnforceIf(v)
        sp = m.NewIntVar(0, L, f"sp{n}")
        m.Add(sp >= hi - lo)
        span.append(sp)
    both = []
    for c in range(G):
        b = m.NewBoolVar(f"both{c}")
        for r in ROWS:
            if mod.rowf[r]:
                m.AddBoolOr([mod.x[f, c] for f in mod.rowf[r]]).OnlyEnforceIf(b)
            else:
                m.Add(b == 0)
        both.append(b)
    # every extra diffusion slot or gate column a signal net occupies is one more Metal1
    # terminal for the router to join; a net shared only through Activ costs no routing
    terms = [v for n, occ in pos.items() if n not in rails for v, _ in occ]
    m.Minimize(sum(span) - 4 * sum(both) + 6 * sum(terms))
    s, st = mod.solve(WALL_SAFETY_S, 1, det_time=PHASE2_DET, effort=effort)
    if st == cp_model.FEASIBLE and s.WallTime() >= WALL_SAFETY_S * 0.99:
        raise WallClockError("routability phase stopped by the wall-clock safety net")
    if st not in (cp_model.OPTIMAL, cp_model.FEASIBLE):
        return start
    return mod.read(s)


def _build(cell_name, fingers, G, cols, orient, status, solve_s, lb):
    rows = {r: [None] * (2 * G + 1) for r in ROWS}
    for f, (dev, i, kind, g, d, s, w) in enumerate(fingers):
        left, right = (d, s) if orient[f] else (s, d)
        row, c = rows[KIND_ROW[kind]], cols[f]
        row[2 * c + 1] = Finger(dev, i, kind, g, left, right, w)
        row[2 * c], row[2 * c + 2] = left, right
    return Placement(cell_name, G, rows, template.width_sites(2 * G + 1), status,
                     round(solve_s, 3), lb)


def place(cell: Cell, time_limit=WALL_SAFETY_S, workers=1, extra=0, effort=None) -> Placement:
    """Proven-minimum G; with extra > 0 the routability phase gets G + extra columns (more
    room for the router: a cell the router cannot finish at the minimum width)."""
    t0 = time.perf_counter()
    fingers = fingers_of(cell)
    if not fingers:
        raise PlaceError(f"cell {cell.name}: no devices to place")
    lb = lower_bound(fingers)
    ub = greedy_upper(fingers)
    try:
        G, status, sol = _minimise_columns(fingers, lb, ub, time_limit, workers, effort)
    except WallClockError as e:
        raise WallClockError(f"cell {cell.name}: minimum width not proven: {e}") from None
    proof_s = time.perf_counter() - t0
    if status != "OPTIMAL":
        raise PlaceError(f"cell {cell.name}: minimum width not proven within its deterministic budget "
                         f"(status {status} at G={G})")
    if lb > G:
        raise PlaceError(f"cell {cell.name}: lower bound {lb} exceeds solver optimum {G}")
    left = max(1.0, time_limit - (time.perf_counter() - t0))
    cols, orient = _route_friendly(fingers, G + extra, sol, min(left, 5.0), workers, effort)
    p = _build(cell.name, fingers, G + extra, cols, orient, status, time.perf_counter() - t0, lb)
    p.extra = extra
    p.proof_s = round(proof_s, 3)
    check(p, cell)
    return p


# ---------------------------------------------------------------- independent check

def check(p: Placement, cell: Cell):
    """Verify a placement against the cell, independently of the model; raise on a fault."""
    def bad(msg):
        raise PlaceError(f"cell {cell.name}: {msg}")

    if p.sites != template.width_sites(2 * p.G + 1):
        bad(f"sites {p.sites} != width_sites({2 * p.G + 1})")
    seen = defaultdict(list)
    for r in ROWS:
        row = p.rows[r]
        if len(row) != 2 * p.G + 1:
            bad(f"row {r} has {len(row)} slots, expected {2 * p.G + 1}")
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
            seen[f.device].append(f)
        for k in range(0, len(row), 2):
            touch = (k > 0 and row[k - 1] is not None) or (k + 1 < len(row) and row[k + 1] is not None)
            if touch != (row[k] is not None):
                bad(f"row {r} slot {k}: diffusion {row[k]!r} but touched={touch}")
    for k in range(1, 2 * p.G + 1, 2):
        n, pf = p.rows["N"][k], p.rows["P"][k]
        if n is not None and pf is not None and n.gate != pf.gate:
            bad(f"gate column {k // 2}: N gate {n.gate} != P gate {pf.gate}")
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
    if p.lower_bound > p.G:
        bad(f"lower bound {p.lower_bound} > G {p.G}")


# ---------------------------------------------------------------- text / CLI

def render(p: Placement):
    """Rows as text, P on top: '|' diffusion break, 'net [dev gate] net'."""
    lines = []
    for r in ("P", "N"):
        parts = []
        for k, v in enumerate(p.rows[r]):
            if k % 2:
                parts.append(f"[{v.device}.{v.index}:{v.gate}]" if v else " | ")
            else:
                parts.append(v if v is not None else ".")
        lines.append(f"{r}: " + " ".join(parts))
    lines.append(f"G={p.G} sites={p.sites} status={p.status} solve={p.solve_s:.2f}s "
                 f"lower_bound={p.lower_bound} proof={p.proof_s:.2f}s")
    return "\n".join(lines)


def _report(path, time_limit, workers):
    from . import lab
    rows = ["# Placement: proven minimum widths", "",
            "Regenerate: `.venv/bin/python -m olkeep.place --report`", "",
            "Per cell: `.venv/bin/python -m olkeep.place <lab> <cell>` prints the rows.",
            "G counts gate columns; sites = template.width_sites(2G+1). The lower bound is "
            "computed without the solver (gate nets per column, diffusion trails per row).",
            "`proof s` is the time to prove G optimal; `solve s` adds the time-limited "
            "routability pass.", "",
            "| lab | cell | devices | fingers | lower bound | G | sites | status | proof s | solve s |",
            "|---|---|---|---|---|---|---|---|---|---|"]
    for name in lab.all_labs():
        for lc in lab.load_lab(name).cells:
            cell = lab.load_cell(name, lc.name)
            p = place(cell, time_limit, workers)
            nf = sum(1 for r in ROWS for v in p.rows[r][1::2] if v)
            rows.append(f"| {name} | {cell.name} | {len(cell.devices)} | {nf} | {p.lower_bound} "
                        f"| {p.G} | {p.sites} | {p.status} | {p.proof_s:.2f} | {p.solve_s:.2f} |")
            print(rows[-1], flush=True)
    with open(path, "w") as fh:
        fh.write("\n".join(rows) + "\n")


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m olkeep.place", description=__doc__.split("\n")[0])
    ap.add_argument("lab", nargs="?")
    ap.add_argument("cell", nargs="?")
    ap.add_argument("--report", action="store_true", help="write reports/placement.md for all labs")
    ap.add_argument("--time-limit", type=float, default=WALL_SAFETY_S)
    ap.add_argument("--workers", type=int, default=8)
    a = ap.parse_args(argv)
    if a.report:
        _report("reports/placement.md", a.time_limit, a.workers)
        return
    if not a.lab:
        ap.error("give a lab (and optionally a cell) or --report")
    from . import lab
    names = [a.cell] if a.cell else [lc.name for lc in lab.load_lab(a.lab).cells]
    cells = [lab.load_cell(a.lab, n) for n in names]
    for cell in cells:
        print(f"== {cell.name}")
        print(render(place(cell, a.time_limit, a.workers)))


if __name__ == "__main__":
    main()
