"""NLDM characterization on klayout-pex extracted netlists: one ngspice session per cell and
corner; every table point is its own transient run of one instance of the cell in that
session (runs.py: each run on its own time grid, the circuit loaded once and altered).

Model (what a table point is):
  * Stimulus: ideal linear ramps whose 20-80 % time is the kit's slew index (0-100 % =
    slew / 0.6), the kit's load index as a capacitor on every output; each instance has its
    own VDD source (its energy) and its own stimulus. Delay 50 % -> 50 %, transition
    20 -> 80 % (the kit's thresholds, slew_derate 1).
  * static (kit cells, for validation): per input, the other inputs at the first sensitising
    vector; the input rises then falls: both output edges from one instance.
  * domino (footed, clock CLK): data inputs held at the slowest minimal evaluating vector
    (deepest stack) of each output; CLK rises (evaluate: the output rises, rising_edge arc) and
    falls (precharge: it falls, falling_edge arc).
  * footless (clock CLKD): inputs must be low while CLKD is low, so evaluation is timed from
    the arriving input: a data input rises with CLKD high (the others of its vector already
    high: a combinational, positive-unate arc, rise only); CLKD falls after the inputs fell
    (falling_edge arc, precharge).
  * ff: clock phases max(1 ns, ramp + 1.5 ns); D captured 0, 1, 0 at three rising edges: Q
    (and Q_N) rise and fall from CLK (rising_edge); D changes just after each falling edge.
  * latch: as ff for the opening edge (rising_edge CLK -> Q, D set while opaque), plus D -> Q
    while transparent (combinational, positive unate).
  * Energy (internal power, pJ): VDD x charge from the instance's supply over the edge's
    window, less C_load x VDD^2 on a rising output (what the load takes from the supply;
    the kit's tables exclude it too).
  * A point whose output does not reach its level (10 % / 90 % of VDD) fails; the Liberty
    offers only the passing rectangle of slews x loads (liberty.py).
  Pin capacitance: one instance per input pin, its ramp's charge / VDD (rise and fall);
  leakage: per state, the supply current x VDD of an instance held there: at DC for a
  static cell's input vectors and a domino cell's evaluated / precharged state, the mean
  over a quiet window of the table instance for a flip-flop's stored states.
  Numerics: ngspice's trapezoidal rule, reltol 1e-4, trtol 0.05 and a 50 ps step cap per
  run (RUN_OPTIONS); reports/char-accuracy.md compares them with a 2 ps / reltol 1e-5 run.

    python -m olkeep.views.char [--corner typ] [cells...]
"""
import hashlib
import itertools
import json
import math
import re
import time
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

from .. import kit
from ..bench.deck import BUILD, Deck
from ..bench.domino import evaluate
from . import corners as C
from . import runs as R

CHAR_VERSION = "2"     # the measurement changed: every cached result is simulated again
OUT = BUILD / "char"
FORCE = False          # ignore the cache (make bench-char)
# measured results of the committed Liberty, by the same keys (extracted netlist + deck): a
# fresh clone reuses them while its netlists and decks are unchanged (CI); `make liberty`
# refreshes it (save_cache). Measurements only: no netlist, no waveform.
CACHE = Path(__file__).resolve().parents[2] / "lib" / "char-cache"


def reference():
    """Characterize at REF_OPTIONS / REF_MAXSTEP from here on, into OUT/reference (the keys
    differ, so no cached result is taken for it)."""
    global OUT, RUN_OPTIONS, RUN_MAXSTEP
    from . import constraints
    OUT = BUILD / "char-reference"
    RUN_OPTIONS, RUN_MAXSTEP = REF_OPTIONS, REF_MAXSTEP
    constraints.OPTIONS, constraints.MAXSTEP, constraints.FLOP_MAXSTEP = REF_OPTIONS, REF_MAXSTEP, REF_MAXSTEP


def cached(rel, key):
    """The cached JSON at OUT/rel or CACHE/rel whose key matches, else None."""
    if FORCE:
        return None
    for base in (OUT, CACHE):
        f = base / rel
        if f.exists():
            got = json.loads(f.read_text())
            if got.get("key") == key:
                return got
    return None


def save_cache(corner_name, cells):
    """Copy this corner's results of `cells` (tables, constraint rounds) and the driver shape
    into CACHE, replacing what was there for the corner."""
    import shutil
    src, dst = OUT / corner_name, CACHE / corner_name
    rels = [Path("driver") / "shape.json"]
    for c in cells:
        rels += [Path(f"{c}.json")] + [f.relative_to(base) for base in (src, dst)
                                       for f in sorted((base / "constraints" / c).glob("*.json"))]
    # a result this run took from CACHE (a hit) was never written to OUT: keep the cached copy
    keep = {r: (src / r if (src / r).exists() else dst / r).read_bytes()
            for r in dict.fromkeys(rels) if (src / r).exists() or (dst / r).exists()}
    if dst.exists():
        shutil.rmtree(dst)
    for r, data in keep.items():
        (dst / r).parent.mkdir(parents=True, exist_ok=True)
        (dst / r).write_bytes(data)


T_EDGE = 4.0e-9        # 50 % time of the first edge (the slowest edge spans 7.5 ns)
W_EDGE = 9.0e-9        # time between the two edges of an instance (both outputs settle)
# one deck of many instances (driver shape, vcheck): delays within 0.6 %, transitions within
# 2.5 % of a 2 ps / reltol 1e-4 run (kit inv_1, 49 points)
MAXSTEP = 50e-12
SPICE_OPTIONS = ".option klu reltol=1e-4 trtol=1"
# each table point its own run (runs.py), ngspice's local truncation error tolerance 140 times
# tighter than its default (trtol 7): closer to a 2 ps / reltol 1e-5 run than one deck of 49
# instances at trtol 1 (reports/char-accuracy.md)
RUN_OPTIONS, RUN_MAXSTEP = ".option klu reltol=1e-4 trtol=0.05", 50e-12
REF_OPTIONS, REF_MAXSTEP = ".option klu reltol=1e-5 trtol=0.05", 2e-12   # the numerical reference
TAIL = 5.0e-9          # after the last edge
LOW, HIGH = 0.1, 0.9   # a settled output is below / above these fractions of VDD
CAP_SLEW = 0.0966e-9   # pin capacitance ramps (the kit's second slew index)
FLOP_PHASE_MIN, FLOP_PHASE_PAD = 1.0e-9, 1.2e-9
TRANSPARENT_HOLD = 3.0e-9   # a latch's D level while transparent (Q settles at 0.3 pF)


@dataclass
class Target:
    name: str
    kind: str                  # static | domino | footless | ff | latch
    include: str               # file defining `subckt`
    subckt: str
    pins: list                 # subckt pin order
    outputs: list
    inputs: list               # data inputs
    clocks: list
    function: dict = field(default_factory=dict)   # {out: python expr}, static/domino
    ties: dict = field(default_factory=dict)       # pin -> 0/1 held constant
    netlist: str = ""          # extracted netlist (the cache key)
    comp: dict = field(default_factory=dict)       # complement input -> its base input


STIMULUS = "driver"    # "driver": the kit driver's normalized edge shape; "ramp": linear
SPAN = 3.0             # a driver-shaped edge spans 3 x its 20-80 % time (1.5 each side of 50 %)


def ramp(slew):
    """Full duration of a stimulus edge whose 20-80 % time is slew."""
    return SPAN * slew if STIMULUS == "driver" else slew / 0.6


# ------------------------------------------------------------------ waveform helpers
def cross(t, v, level, after, rising):
    i0 = int(np.searchsorted(t, after))
    a, b = v[i0:-1] - level, v[i0 + 1:] - level
    hit = (a < 0) & (b >= 0) if rising else (a > 0) & (b <= 0)
    idx = np.nonzero(hit)[0]
    if not len(idx):
        return None
    k = i0 + idx[0]
    return float(t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k]))


def at(t, v, when):
    return float(np.interp(when, t, v))


def _bracket(t, t0, t1):
    """Indices of the last time point at or before t0 and the first at or after t1."""
    return max(int(np.searchsorted(t, t0, side="right")) - 1, 0), min(int(np.searchsorted(t, t1)), len(t) - 1)


def integ(t, v, t0, t1):
    """Integral of v over [t0, t1], its ends interpolated: a run's own grid may have no point
    near them, and an energy window can end while a heavily loaded output still charges."""
    m = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[m], [t1]))
    return float(np.trapezoid(np.interp(tt, t, v), tt))


# ------------------------------------------------------------------ deck assembly
class Session:
    """One ngspice deck: instances, sources, loads; wrdata of the vectors asked for."""

    def __init__(self, target, corner):
        self.t, self.c = target, corner
        self.d = Deck(corner.mos, corner.temp, corner.vdd, f"char {target.name} {corner.name}")
        self.d.include(target.include)
        self.vectors, self.stop = [], 0.0
        self.n = 0

    def pwl(self, node, pts):
        self.d.pwl(f"s{node}", node, [(t, v * self.c.vdd) for t, v in pts])
        self.stop = max(self.stop, pts[-1][0])

    def edges(self, node, v0, edges, slew):
        """node starts at v0 (0/1) and toggles at each 50 % time in edges (20-80 % = slew)."""
        r, pts, v = ramp(slew), [(0.0, v0)], v0
        for e in edges:
            if STIMULUS == "driver":
                taus, levels = driver_shape(self.c)["rise" if v == 0 else "fall"]
                pts += [(e + tau * slew, lv if v == 0 else 1 - lv) for tau, lv in zip(taus, levels)]
            else:
                pts += [(e - r / 2, v), (e + r / 2, 1 - v)]
            v = 1 - v
        self.pwl(node, pts)

    def instance(self, levels, loads):
        """A new instance; levels: pin -> 0/1 (DC) for pins not driven otherwise.
        Returns (tag, {pin: node}). Pins in `levels` get DC sources; the caller drives the rest."""
        tag = f"i{self.n}"
        self.n += 1
        nodes = {}
        for p in self.t.pins:
            if p == "VDD":
                nodes[p] = f"vdd_{tag}"
            elif p == "VSS":
                nodes[p] = "0"
            else:
                nodes[p] = f"{tag}_{p.lower()}"
        self.d.line(f"V{tag}dd {nodes['VDD']} 0 {self.c.vdd}")
        self.d.line(f"X{tag} {' '.join(nodes[p] for p in self.t.pins)} {self.t.subckt}")
        for p, v in {**self.t.ties, **levels}.items():
            self.d.line(f"V{tag}_{p.lower()} {nodes[p]} 0 {v * self.c.vdd}")
        for o in self.t.outputs:
            if loads:
                self.d.line(f"C{tag}_{o.lower()} {nodes[o]} 0 {loads:.6g}")
        return tag, nodes

    def want(self, *vecs):
        for v in vecs:
            if v not in self.vectors:
                self.vectors.append(v)

    def text(self, data, options=None, maxstep=None):
        self.d.set_tran(1e-12, self.stop + 0.01e-9, maxstep=maxstep or MAXSTEP)
        tran, self.d.tran = self.d.tran, None
        self.d.line(f"{options or SPICE_OPTIONS}\n.control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\noption numdgt=7\n"
                    f"{tran[1:]}\nwrdata {data} {' '.join(self.vectors)}\nquit\n.endc")
        return self.d.text()


class RunSession(Session):
    """One ngspice session of many transient runs (runs.py): begin() starts a run whose
    instances get their own circuit and time grid; all runs stop at the session's stop."""

    def __init__(self, target, corner):
        super().__init__(target, corner)
        self.runs = []          # [(Deck, vectors)]

    def begin(self):
        """Start a new run; returns its index (instance tags restart at i0)."""
        self.d = Deck(self.c.mos, self.c.temp, self.c.vdd, f"char {self.t.name} {self.c.name}")
        self.d.include(self.t.include)
        self.vectors, self.n = [], 0
        self.runs.append((self.d, self.vectors))
        return len(self.runs) - 1

    def script(self, options=None, maxstep=None):
        """(control deck text, {circuit file: text}); waveforms of run k in out<k>.txt."""
        head = Deck(self.c.mos, self.c.temp, self.c.vdd, f"char {self.t.name} {self.c.name}")
        head = head.include(self.t.include).text().splitlines()[:-1]      # all but .end
        runs = [(d.body, v) for d, v in self.runs]
        return R.script(runs, head, options or RUN_OPTIONS, self.stop + 0.01e-9, maxstep or RUN_MAXSTEP)


DRIVER = "sg13g2_buf_1"      # the kit's characterization driver (its ReleaseNotes, rev 0.1.0)
_SHAPES = {}


def driver_shape(corner):
    """{'rise'|'fall': (taus, levels 0..1 of the change)}: the kit driver's output edge at this
    corner (input ramp of the kit's second slew index, the kit's default input pin capacitance
    as its load), normalized: time in units of its own 20-80 % time from its 50 % point, the
    Miller undershoot clipped, monotonic, scaled to exactly 0..1 over tau in [-1.5, 1.5]."""
    if corner.name in _SHAPES:
        return _SHAPES[corner.name]
    import fcntl
    from .driver import measure_shape
    # one measurement at a time per corner: sessions (threads) and test workers (processes)
    # share build/char/<corner>/driver; a reader once found another's half-written out.txt
    lock = OUT / corner.name / ".driver.lock"
    lock.parent.mkdir(parents=True, exist_ok=True)
    with open(lock, "w") as lk:
        fcntl.flock(lk, fcntl.LOCK_EX)
        _SHAPES[corner.name] = measure_shape(corner)
    return _SHAPES[corner.name]


def supply(tag):
    return f"i(v{tag}dd)"


# ------------------------------------------------------------------ what each kind measures
def _vectors(t):
    base = [p for p in t.inputs if p not in t.comp]
    return base, [dict(zip(base, b)) for b in itertools.product((0, 1), repeat=len(base))]


def _level(t, pin, vec):
    b = t.comp.get(pin, pin)
    return 1 - vec[b] if pin in t.comp else vec[b]


def worst_vector(t, out):
    """The minimal evaluating vector of `out` with the most conducting inputs (deepest stack)."""
    base, vecs = _vectors(t)
    true = [v for v in vecs if evaluate({out: t.function[out]}, v)[out]]
    mins = [v for v in true if not any(w != v and all(w[k] <= v[k] for k in base) for w in true)]
    return max(mins, key=lambda v: (sum(v.values()), [v[k] for k in base]))


def sensitising(t, pin, out):
    """Side-input vector under which `out` follows `pin` (first in binary order), and unateness."""
    base, vecs = _vectors(t)
    for v in vecs:
        if v[pin] == 0:
            a = evaluate({out: t.function[out]}, v)[out]
            b = evaluate({out: t.function[out]}, {**v, pin: 1})[out]
            if a != b:
                return {k: x for k, x in v.items() if k != pin}, ("positive_unate" if b else "negative_unate")
    return None, None


def arcs(t):
    """[(arc id, dict)] of the table arcs this target needs (each: 49 instances)."""
    out = []
    if t.kind == "static":
        for o in t.outputs:
            for p in t.inputs:
                side, sense = sensitising(t, p, o)
                if side is not None:
                    out.append((f"{p}>{o}", dict(kind="static", pin=p, out=o, side=side, sense=sense)))
    elif t.kind == "domino":
        clk = t.clocks[0]
        for o in t.outputs:
            out.append((f"{clk}>{o}", dict(kind="domino", pin=clk, out=o, vec=worst_vector(t, o))))
    elif t.kind == "footless":
        clk = t.clocks[0]
        for o in t.outputs:
            vec = worst_vector(t, o)
            for p in [q for q in t.inputs if _level(t, q, vec)]:
                out.append((f"{p}>{o}", dict(kind="footless", pin=p, out=o, vec=vec, clk=clk)))
    elif t.kind in ("ff", "latch"):
        out.append((f"CLK>{'/'.join(t.outputs)}", dict(kind="ff", pin="CLK", out=t.outputs[0])))
        if t.kind == "latch":
            out.append((f"D>{t.outputs[0]}", dict(kind="transparent", pin="D", out=t.outputs[0])))
    return out


def _flop_phase(slew):
    return max(FLOP_PHASE_MIN, ramp(slew) + FLOP_PHASE_PAD)


def add_point(s, arc, slew, load):
    """One instance for one table point; returns its measurement recipe."""
    t, k = s.t, arc["kind"]
    e1, e2 = T_EDGE, T_EDGE + W_EDGE
    if k == "static":
        tag, n = s.instance(dict(arc["side"]), load)
        s.edges(n[arc["pin"]], 0, [e1, e2], slew)
        edges = [(e1, 1 if arc["sense"] == "positive_unate" else 0), (e2, 0 if arc["sense"] == "positive_unate" else 1)]
    elif k == "domino":
        tag, n = s.instance({q: _level(t, q, arc["vec"]) for q in t.inputs}, load)
        s.edges(n[arc["pin"]], 0, [e1, e2], slew)
        edges = [(e1, 1), (e2, 0)]
    elif k == "footless":
        # CLKD high from the start; the other inputs of the vector rise early, `pin` at e1;
        # every input falls FOOTLESS lead before CLKD falls at e2 (the precharge arc)
        from ..bench.domino import FOOTLESS_FALL_LEAD as lead
        tag, n = s.instance({q: 0 for q in t.inputs if not _level(t, q, arc["vec"])}, load)
        s.edges(n[arc["clk"]], 1, [e2 + lead + ramp(slew)], slew)
        for q in t.inputs:
            if _level(t, q, arc["vec"]):
                s.edges(n[q], 0, [e1 if q == arc["pin"] else e1 - 1.0e-9 - ramp(slew), e2], slew if q == arc["pin"] else C.indices()[0][1] * 1e-9)
        edges = [(e1, 1), (e2 + lead + ramp(slew), 0)]
        return dict(tag=tag, nodes=n, edges=edges, ref={0: n[arc["pin"]], 1: n[arc["clk"]]}, out=arc["out"], load=load)
    elif k == "ff":
        ph = _flop_phase(slew)
        rises = [T_EDGE + 2 * ph * i for i in range(3)]
        clk = [x for r in rises for x in (r, r + ph)]
        tag, n = s.instance({}, load)
        s.edges(n["CLK"], 0, clk, slew)
        if "CLK_N" in t.pins:
            s.edges(n["CLK_N"], 1, clk, slew)
        dslew = C.indices()[0][1] * 1e-9
        # D: 0 at the first edge, 1 at the second, 0 at the third; changes after a falling edge
        dt = [rises[0] + ph + ramp(slew) / 2 + 0.1e-9, rises[1] + ph + ramp(slew) / 2 + 0.1e-9]
        s.edges(n["D"], 0, dt, dslew)
        if "D_N" in t.pins:
            s.edges(n["D_N"], 1, dt, dslew)
        edges = [(rises[1], 1), (rises[2], 0)]
        return dict(tag=tag, nodes=n, edges=edges, ref={0: n["CLK"], 1: n["CLK"]}, out=arc["out"], load=load,
                    flop=True)
    elif k == "transparent":
        # D pulses while CLK is high; each level held TRANSPARENT_HOLD so Q settles at any load
        ph = 2 * ramp(slew) + 2 * TRANSPARENT_HOLD + 1e-9
        tag, n = s.instance({}, load)
        s.edges(n["CLK"], 0, [T_EDGE, T_EDGE + ph], C.indices()[0][1] * 1e-9)   # open, then close
        d1 = T_EDGE + 0.5e-9 + ramp(slew) / 2
        d2 = d1 + ramp(slew) + TRANSPARENT_HOLD
        s.edges(n["D"], 0, [d1, d2], slew)
        edges = [(d1, 1), (d2, 0)]
        return dict(tag=tag, nodes=n, edges=edges, ref={0: n["D"], 1: n["D"]}, out=arc["out"], load=load)
    return dict(tag=tag, nodes=n, edges=edges, ref={0: n[arc["pin"]], 1: n[arc["pin"]]}, out=arc["out"], load=load)


def measure_point(w, rec, vdd, slew):
    """{'rise': (delay, tran, energy), 'fall': ...} in s and J; 'fail' lists what went wrong."""
    t = w["time"]
    res, fail = {}, []
    outs = [rec["out"]] + (["Q_N"] if rec.get("flop") and "Q_N" in rec["nodes"] and rec["out"] == "Q" else [])
    i_sup = w[supply(rec["tag"])]
    for o in outs:
        y = w[f"v({rec['nodes'][o]})"]
        for k, (e, v) in enumerate(rec["edges"]):
            v = v if o == rec["out"] else 1 - v
            nxt = rec["edges"][k + 1][0] if k + 1 < len(rec["edges"]) else t[-1]
            ref = w[f"v({rec['ref'][k]})"]
            t_in = _edge_time(t, ref, vdd, e, slew)
            t50 = cross(t, y, vdd / 2, e - ramp(slew) / 2 - 0.2e-9, rising=bool(v))
            t20 = cross(t, y, vdd * (0.2 if v else 0.8), e - ramp(slew) / 2 - 0.2e-9, rising=bool(v))
            t80 = cross(t, y, vdd * (0.8 if v else 0.2), e - ramp(slew) / 2 - 0.2e-9, rising=bool(v))
            settle = at(t, y, nxt - ramp(slew) / 2 - 0.05e-9 if k + 1 < len(rec["edges"]) else t[-1])
            ok = None not in (t_in, t50, t20, t80) and (settle > HIGH * vdd if v else settle < LOW * vdd)
            if not ok:
                fail.append(f"{o} {'rise' if v else 'fall'} at {e * 1e9:.2f} ns: settled {settle:.2f} V")
                continue
            win0 = e - ramp(slew) / 2 - 0.05e-9
            win1 = (nxt - ramp(slew) / 2 - 0.05e-9) if k + 1 < len(rec["edges"]) else t[-1]
            energy = -vdd * integ(t, i_sup, win0, win1)
            if v:
                energy -= rec["load"] * vdd * vdd
            key = ("rise" if v else "fall") + ("" if o == rec["out"] else f":{o}")
            res[key] = (t50 - t_in, t80 - t20, energy)
    return res, fail


def _edge_time(t, ref, vdd, e, slew):
    """50 % time of the stimulus edge centred at e (either direction)."""
    a = cross(t, ref, vdd / 2, e - ramp(slew), rising=True)
    b = cross(t, ref, vdd / 2, e - ramp(slew), rising=False)
    cands = [x for x in (a, b) if x is not None and abs(x - e) < ramp(slew)]
    return min(cands, key=lambda x: abs(x - e)) if cands else None


def add_cap(s, pin):
    """An instance whose `pin` alone ramps up and down (the rest idle): its charge is C x VDD."""
    t = s.t
    idle = {q: 0 for q in t.inputs + t.clocks if q != pin}
    if t.kind == "footless":
        idle.update({c: 1 for c in t.clocks if c != pin})     # inputs move only while CLKD is high
    if "CLK_N" in t.pins and pin != "CLK_N":
        idle["CLK_N"] = 1
    for c, b in t.comp.items():
        if c != pin and b != pin:
            idle[c] = 1 - idle.get(b, 0)
    tag, n = s.instance(idle, 0.0)
    e1, e2 = T_EDGE, T_EDGE + 3e-9
    s.edges(n[pin], 0, [e1, e2], CAP_SLEW)
    return dict(tag=tag, node=n[pin], edges=(e1, e2))


def measure_cap(w, rec, vdd):
    t, i = w["time"], w[f"i(vs{rec['node']})"]
    r = ramp(CAP_SLEW)
    e1, e2 = rec["edges"]
    q_rise = -integ(t, i, e1 - r, e1 + r + 1e-9)
    q_fall = integ(t, i, e2 - r, e2 + r + 1e-9)
    return q_rise / vdd, q_fall / vdd


def _when(levels):
    return "&".join(f"{'' if v else '!'}{p}" for p, v in levels.items())


def add_leak_dc(s, vec):
    """An instance with every pin in vec held (DC): its supply current is the state's leakage."""
    tag, n = s.instance(dict(vec), 0.0)
    s.stop = max(s.stop, 2e-9)
    return dict(tag=tag, windows=[(1e-9, 2e-9, _when(vec))])


def leak_windows(t, arc, rec, slew):
    """(t0, t1, when) windows of the (smallest slew, smallest load) table instance where it
    sits in a steady state (the last 0.3 ns before the next edge)."""
    e = [x for x, _ in rec["edges"]]
    r = ramp(slew)
    win = lambda end: (end - r / 2 - 0.35e-9, end - r / 2 - 0.05e-9)
    if arc["kind"] == "ff":
        ph = _flop_phase(slew)
        r1, r2 = e
        q = "Q"
        return [(*win(r1 + ph), _when({"CLK": 1, "D": 1, q: 1})), (*win(r2), _when({"CLK": 0, "D": 0, q: 1})),
                (*win(r2 + ph), _when({"CLK": 1, "D": 0, q: 0})), (*win(r2 + 2 * ph), _when({"CLK": 0, "D": 0, q: 0}))]
    return []


def leak_states(t):
    """Pin levels held at DC for leakage: every input vector of a static cell; a domino
    cell's evaluated (CLK high) and precharged state under its slowest evaluating vector.
    Each has one steady state; a flip-flop's stored states come from leak_windows."""
    if t.kind == "static":
        return _vectors(t)[1]
    if t.kind == "domino":
        aid, arc = arcs(t)[0]
        lv = {q: _level(t, q, arc["vec"]) for q in t.inputs}
        return [{arc["pin"]: 1, **lv}, {arc["pin"]: 0, **lv}]
    return []


def measure_leak(w, tag, windows, vdd):
    """Mean supply power over each window, taken from the simulator's last point at or before
    its start to its first at or after its end: on its own points the trapezoids of a current
    sum to the charge moved, so the trapezoidal rule's current ringing after an edge (tens of
    times a leakage current) cancels, however few points the run's grid puts in the window."""
    t, i = w["time"], w[supply(tag)]
    out = []
    for a, b, when in windows:
        i0, i1 = _bracket(t, a, b)
        out.append((when, -vdd * float(np.trapezoid(i[i0:i1 + 1], t[i0:i1 + 1])) / (t[i1] - t[i0])))
    return out


# ------------------------------------------------------------------ one session
def _netlist_text(path):
    """The extracted netlist without its comment lines (kpex dates them), its subckt ports in
    name order: kpex writes them in an order that changes from run to run on one layout
    (olk_dom_or4_k: X A C B ... then X A B CLK C ...), and the include wrapper (pex.py)
    connects them by name."""
    out = []
    for line in Path(path).read_text().splitlines():
        if line.upper().startswith(".SUBCKT "):
            head = line.split()
            line = " ".join(head[:2] + sorted(head[2:]))
        if not line.startswith("*"):
            out.append(line)
    return "\n".join(out)


def build_session(t, corner):
    """(Session, recipes): every table point of every arc, pin caps and leakage."""
    s = RunSession(t, corner)
    slews, loads = C.indices()
    recipes = {"points": [], "caps": [], "leak": []}
    for aid, arc in arcs(t):
        for i, sl in enumerate(slews):
            for j, ld in enumerate(loads):
                run = s.begin()
                rec = dict(add_point(s, arc, sl * 1e-9, ld * 1e-12), run=run)
                recipes["points"].append((aid, i, j, rec))
                s.want(supply(rec["tag"]), *(f"v({rec['nodes'][o]})" for o in t.outputs),
                       *(f"v({x})" for x in sorted(set(rec["ref"].values()))))
                if i == 0 and j == 0:
                    wins = leak_windows(t, arc, rec, sl * 1e-9)
                    if wins and not recipes["leak"]:
                        recipes["leak"].append((rec["run"], rec["tag"], wins))
    run = s.begin()            # the pin capacitance instances share one run (same edges)
    for p in t.inputs + [c for c in t.clocks]:
        rec = dict(add_cap(s, p), run=run)
        recipes["caps"].append((p, rec))
        s.want(f"i(vs{rec['node']})")
    states = leak_states(t)
    if states:
        run = s.begin()
        for v in states:
            rec = dict(add_leak_dc(s, v), run=run)
            recipes["leak"].append((rec["run"], rec["tag"], rec["windows"]))
            s.want(supply(rec["tag"]))
    s.stop += TAIL
    return s, recipes


def read_wrdata(path):
    heads = Path(path).read_text().split("\n", 1)[0].split()
    arr = np.loadtxt(path, skiprows=1, ndmin=2)
    return {h.lower(): arr[:, k] for k, h in enumerate(heads)}


def session_key(t, ctl, files):
    """Cache key of a RunSession script: the extracted netlist and every text ngspice reads."""
    texts = [ctl] + [files[f] for f in sorted(files)]
    return hashlib.sha256("\n".join([CHAR_VERSION, _netlist_text(t.netlist)] + texts).replace(
        str(Path(t.include).resolve()), "INCLUDE").encode()).hexdigest()[:16]


def simulate(script, n, d, what):
    """Run a session script (RunSession.script / runs.script) of n runs in folder d:
    ([{vector: array}] per run, ngspice seconds); the waveform files are removed."""
    ctl, files = script
    d.mkdir(parents=True, exist_ok=True)
    for f in list(d.glob("out*.txt")) + list(d.glob("c*.cir")):
        f.unlink()
    for name, text in files.items():
        (d / name).write_text(text)
    (d / "deck.sp").write_text(ctl)
    res = kit.run_ngspice(d / "deck.sp", timeout=7200)
    if not all((d / f"out{k}.txt").exists() for k in range(n)):
        raise RuntimeError(f"ngspice failed on {what}:\n{res.stdout[-3000:]}")
    waves = [R.read(d, k) for k in range(n)]
    for k in range(n):
        (d / f"out{k}.txt").unlink()     # waveforms are not kept
    return waves, res.seconds


def run(t, corner, force=False):
    """Characterize target t at corner (cached by extracted netlist + deck): result dict."""
    d = OUT / corner.name / t.name
    s, recipes = build_session(t, corner)
    script = s.script()
    key = session_key(t, *script)
    cache = OUT / corner.name / f"{t.name}.json"
    old = None if force else cached(Path(corner.name) / f"{t.name}.json", key)
    if old is not None:
        return dict(old, cached=True)
    waves, secs = simulate(script, len(s.runs), d, f"{t.name} {corner.name}")
    out = evaluate_session(t, corner, waves, recipes)
    out.update(key=key, cell=t.name, corner=corner.name, seconds=round(secs, 1),
               instances=sum(1 for dk, _ in s.runs for line in dk.body if line.startswith("X")),
               runs=len(s.runs), kind=t.kind)
    cache.write_text(json.dumps(out, indent=1, sort_keys=True))
    return out


def evaluate_session(t, corner, waves, recipes):
    """waves: the runs' waveforms, by run index."""
    slews, _ = C.indices()
    vdd = corner.vdd
    arcs_out = {}
    meta = dict(arcs(t))
    for aid, i, j, rec in recipes["points"]:
        got, fail = measure_point(waves[rec["run"]], rec, vdd, slews[i] * 1e-9)
        a = arcs_out.setdefault(aid, {"meta": _jsonable(meta[aid]), "points": []})
        a["points"].append([i, j, {k: list(v) for k, v in sorted(got.items())}, fail])
    caps = {p: list(measure_cap(waves[rec["run"]], rec, vdd)) for p, rec in recipes["caps"]}
    leak = [list(x) for run, tag, wins in recipes["leak"] for x in measure_leak(waves[run], tag, wins, vdd)]
    return {"arcs": arcs_out, "caps": caps, "leak": leak}


def _jsonable(d):
    return json.loads(json.dumps(d))
