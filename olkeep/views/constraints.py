"""Setup and hold of data inputs, for the Liberty (scalar values, at the lab's stated slews).

Flip-flops and latches: olkeep.bench.flop.setup_hold on the extracted netlist (kit-inverter
drivers, the lab's clock slew, 10 % clock-to-Q push-out; worst of D rising and falling).

Domino cells (clock CLK, lab slew_ps / clk_slew_ps ramps): for each data input p and an
output o that p is needed for (its rail high in o's slowest evaluating vector, and o does
not evaluate without it), copies of the cell in one deck, each with p's edge at another
offset from the clock edge (n-section: ROUNDS decks of GRID offsets around the bracket):
  setup_rising  rise: p rises d before CLK rises; o must rise with a CLK -> o delay at most
                PUSH_OUT x its delay with p long settled
                fall: p falls d before CLK rises (the rest of the vector high); o must stay
                below 10 % of VDD through the evaluate phase (no false discharge)
  hold_rising   fall: p falls d after CLK rose; o must still rise fully (evaluation done)
  hold_falling  rise: p rises d after CLK fell; o must stay below 10 % (no evaluation
                while CLK is still high)
Footless cells (CLKD): hold_rising rise: p may rise d after CLKD rose, o below 10 % until
CLKD is high; setup_falling fall: p falls d before CLKD falls, the CLKD -> o precharge delay
at most PUSH_OUT x nominal.
Offsets d are at the pins (50 % to 50 %), positive = the order the name says.
"""
import json
import hashlib
from pathlib import Path

import numpy as np

from .. import kit
from ..bench import flop as F
from ..bench.deck import Deck
from ..bench.flop_grade import pex_dut
from . import char
from . import runs as R
from .char import RunSession, at, cross, ramp, supply

GRID, ROUNDS = 6, 3    # 6 offsets a round: 0.8 ns -> 160 -> 32 -> 6 ps
SECONDS = []           # ngspice seconds of every constraint round run (0: from the cache)
PROBLEMS = []          # searches that found no monotonic pass/fail boundary
FORCE = False          # kept for the CLI; the cache obeys char.FORCE
RANGE = (-0.4e-9, 0.4e-9)
PUSH_OUT = F.PUSH_OUT
T1 = 1.2e-9            # CLK (CLKD) rising 50 %
T2 = T1 + 1.6e-9       # CLK falling 50 %
T_END = T2 + 1.2e-9
# each copy its own run (runs.py), at the tables' tolerances
OPTIONS, MAXSTEP = char.RUN_OPTIONS, 100e-12
FLOP_MAXSTEP = char.RUN_MAXSTEP


def _rails(t, vec):
    return {q: char._level(t, q, vec) for q in t.inputs}


def _needed(t, o, p, rails):
    env = dict(rails)
    on = bool(eval(t.function[o], {"__builtins__": {}}, {k: bool(v) for k, v in env.items()}))
    env[p] = 0
    off = bool(eval(t.function[o], {"__builtins__": {}}, {k: bool(v) for k, v in env.items()}))
    return on and not off


def searches(t):
    """[(pin, output, rails, check)] for a domino / footless target."""
    out, seen = [], set()
    for o in t.outputs:
        rails = _rails(t, char.worst_vector(t, o))
        for p in t.inputs:
            if p in seen or not rails[p] or not _needed(t, o, p, rails):
                continue
            seen.add(p)
            checks = (("setup_rising", "rise"), ("setup_rising", "fall"), ("hold_rising", "fall"),
                      ("hold_falling", "rise")) if t.kind == "domino" else \
                     (("hold_rising", "rise"), ("setup_falling", "fall"))
            out += [(p, o, rails, c) for c in checks]
    return out


def _copy(s, t, p, o, rails, check, d, slew, cslew):
    """One instance for one offset d (None: the reference copy, p long settled)."""
    clk = t.clocks[0]
    levels = {q: v for q, v in rails.items() if q != p}
    tag, n = s.instance(levels, s.load)
    ttype, edge = check
    if t.kind == "domino":
        s.edges(n[clk], 0, [T1, T2], cslew)
        if ttype == "setup_rising":
            te = T1 - (0.7e-9 if d is None else d)
            s.edges(n[p], 0 if edge == "rise" else 1, [te], slew)
        elif ttype == "hold_rising":
            s.edges(n[p], 1, [T1 + (T2 - T1 - 0.3e-9 if d is None else d)], slew)
        else:   # hold_falling: p rises after CLK fell (d None: long after)
            s.edges(n[p], 0, [T2 + (0.8e-9 if d is None else d)], slew)
    else:       # footless: CLKD high from T1 to T2
        s.edges(n[clk], 0, [T1, T2], cslew)
        if ttype == "hold_rising":
            s.edges(n[p], 0, [T1 + (0.5e-9 if d is None else d), T2 - 0.3e-9], slew)
        else:   # setup_falling: p rises 0.3 ns after CLKD, falls d before CLKD falls
            s.edges(n[p], 0, [T1 + 0.2e-9, T2 - (0.6e-9 if d is None else d)], slew)
    return dict(tag=tag, nodes=n)


def _verdict(w, t, o, check, rec, ref_delay, vdd):
    tt, y = w["time"], w[f"v({rec['nodes'][o]})"]
    ck = w[f"v({rec['nodes'][t.clocks[0]]})"]
    ttype, edge = check
    half = vdd / 2
    if t.kind == "domino" and (ttype, edge) in (("setup_rising", "rise"), ("hold_rising", "fall")):
        tc = cross(tt, ck, half, T1 - 1e-9, True)
        ty = cross(tt, y, half, T1 - 1.5e-9, True)
        if ty is None or tc is None or at(tt, y, T2 - 0.3e-9) < char.HIGH * vdd:
            return False, None
        return (ref_delay is None or ty - tc <= PUSH_OUT * ref_delay), ty - tc
    if t.kind == "domino":
        lo, hi = (T1 - 1e-9, T2 + 0.5e-9) if ttype == "setup_rising" else (T2 - 1e-9, T_END)
        m = (tt >= lo) & (tt <= hi)
        return bool(np.max(y[m]) < char.LOW * vdd), None
    if ttype == "hold_rising":   # footless: low until CLKD is high
        tc = cross(tt, ck, half, T1 - 1e-9, True)
        m = tt <= tc
        return bool(np.max(y[m]) < char.LOW * vdd) and at(tt, y, T2 - 0.35e-9) > char.HIGH * vdd, None
    tc = cross(tt, ck, half, T2 - 1e-9, False)
    ty = cross(tt, y, half, T2 - 1e-9, False)
    if ty is None or tc is None:
        return False, None
    return (ref_delay is None or ty - tc <= PUSH_OUT * ref_delay), ty - tc


def _measured(w, t, p, check, rec, vdd):
    """The offset at the pins (50 % to 50 %) of p's edge from the clock edge."""
    tt = w["time"]
    ck, pv = w[f"v({rec['nodes'][t.clocks[0]]})"], w[f"v({rec['nodes'][p]})"]
    ttype, edge = check
    half = vdd / 2
    rising_clk = ttype.endswith("rising")
    tc = cross(tt, ck, half, (T1 if rising_clk else T2) - 1e-9, rising_clk)
    tp = cross(tt, pv, half, T1 - 1.6e-9, edge == "rise")
    if ttype.startswith("setup"):
        return tc - tp
    return tp - tc


def domino_constraints(t, corner, params, force=False):
    """{pin: [(timing_type, related pin, rise s or None, fall s or None)]}: every search of the
    cell advances together, one deck per n-section round."""
    jobs = searches(t)
    brackets = {k: list(RANGE) for k in range(len(jobs))}
    best, done, refs = {}, set(), {}
    for rnd in range(ROUNDS):
        groups = {k: list(np.linspace(lo, hi, GRID)) for k, (lo, hi) in brackets.items() if k not in done}
        if not groups:
            break
        res = _round(t, corner, params, jobs, groups, rnd, force, refs)
        for k, rows in res.items():
            p, o, rails, check = jobs[k]
            oks = [r[0] for r in rows]
            first = next((i for i, ok in enumerate(oks) if ok), None)
            if first is None or any(not ok for ok in oks[first:]):
                PROBLEMS.append(f"{corner.name} {t.name} {p} {check[0]} {check[1]}: pass/fail not monotonic "
                                f"over {[round(x * 1e12) for x in groups[k]]} ps: {oks}")
                done.add(k)
                best.pop(k, None)
                continue
            best[k] = rows[first][1]
            if first == 0:
                done.add(k)        # passes at the search range's low end: that bound is the value
                continue
            brackets[k] = [groups[k][first - 1], groups[k][first]]
    out = {}
    for k, (p, o, rails, (ttype, edge)) in enumerate(jobs):
        if k not in best:
            continue
        row = next((x for x in out.get(p, []) if x[0] == ttype), None)
        r_, f_ = (row[2], row[3]) if row else (None, None)
        if row:
            out[p].remove(row)
        out.setdefault(p, []).append((ttype, t.clocks[0], float(best[k]) if edge == "rise" else r_,
                                      float(best[k]) if edge == "fall" else f_))
    return out


def _round(t, corner, params, jobs, groups, rnd, force, refs):
    """One session: per search its GRID offsets, each copy its own run, and a reference copy
    while refs (search -> reference delay, filled here) lacks it: the reference copy is the
    same in every round. {k: [(pass, offset at pins)]}."""
    slew, cslew = params.get("slew_ps", 96.6) * 1e-12, params["clk_slew_ps"] * 1e-12
    s = RunSession(t, corner)
    s.load = params["load_fF"] * 1e-15
    recs = {}
    for k, offs in groups.items():
        p, o, rails, check = jobs[k]
        recs[k] = []
        for d in ([] if k in refs else [None]) + offs:
            run = s.begin()
            r = dict(_copy(s, t, p, o, rails, check, d, slew, cslew), run=run)
            s.want(f"v({r['nodes'][o]})", f"v({r['nodes'][t.clocks[0]]})", f"v({r['nodes'][p]})")
            recs[k].append(r)
    s.stop = T_END
    d = char.OUT / corner.name / "constraints" / t.name
    script = s.script(OPTIONS, MAXSTEP)
    key = char.session_key(t, *script)
    cache = d / f"round{rnd}.json"
    old = None if force else char.cached(cache.relative_to(char.OUT), key)
    if old is not None:
        SECONDS.append(0.0)
        refs.update({int(k): v for k, v in old.get("refs", {}).items()})
        return {int(k): [tuple(x) for x in v] for k, v in old["res"].items()}
    waves, secs = char.simulate(script, len(s.runs), d, f"{t.name} constraints round {rnd}")
    SECONDS.append(secs)
    got = {}
    for k, rs in recs.items():
        p, o, rails, check = jobs[k]
        if k not in refs:
            refs[k] = _verdict(waves[rs[0]["run"]], t, o, check, rs[0], None, corner.vdd)[1]
            rs = rs[1:]
        got[k] = [(_verdict(waves[r["run"]], t, o, check, r, refs[k], corner.vdd)[0],
                   _measured(waves[r["run"]], t, p, check, r, corner.vdd)) for r in rs]
    cache.write_text(json.dumps({"key": key, "seconds": round(secs, 1), "refs": {str(k): v for k, v in refs.items()},
                                 "res": {str(k): v for k, v in got.items()}}))
    return got


def _flop_round(dut, groups, corner, temp, vdd, folder, secs):
    """The flop bench's round (bench.flop._sh_round: the same copies, drivers and verdicts),
    each copy its own run of one session at the tables' tolerances (runs.py)."""
    t_end = F.sh_end(dut)
    head = F._new_deck(dut, f"{dut.name} setup/hold", corner, temp, vdd).text().splitlines()[:-1]
    runs, meta = [], []
    for key, kind, v, off, edges in F.sh_copies(dut, groups):
        deck = Deck(corner, temp, vdd)
        F._clock_sources(deck, dut, t_end, vdd)
        nodes = F._copy(deck, dut, "_0", edges, 1 - v, vdd)
        runs.append((deck.body, [f"v({nodes[p]})" for p in ("CLK", "D", "Q")]))
        meta.append((key, kind, v, off, nodes))
    waves, s = char.simulate(R.script(runs, head, OPTIONS, t_end, FLOP_MAXSTEP), len(runs), folder,
                                f"{dut.name} setup/hold round")
    secs.append(s)
    measured = []
    for w, (key, kind, v, off, n) in zip(waves, meta):
        got = F.sh_measure(dut, w["time"], w[f"v({n['CLK']})"], w[f"v({n['D']})"], w[f"v({n['Q']})"],
                           kind, v, off, vdd)
        measured.append((key, v, off, got))
    return F.sh_verdicts(groups, measured)


def flop_constraints(t, lab_cell, px, corner):
    """{'D': [...]} from the flop bench's n-section (scalar, worst of D rising / falling)."""
    dut = pex_dut(lab_cell, px, f"char_{t.name}_{corner.name}")
    # cached by the extracted netlist, the cell's bench parameters and the bench's own code
    key = hashlib.sha256("|".join([char.CHAR_VERSION, char._netlist_text(t.netlist), json.dumps(
        dut.params, sort_keys=True, default=str), corner.mos, str(corner.temp), str(corner.vdd),
        Path(F.__file__).read_text(), Path(__file__).read_text(), OPTIONS, str(FLOP_MAXSTEP)]).encode()).hexdigest()[:16]
    rel = Path(corner.name) / "constraints" / t.name / "flop.json"
    got = char.cached(rel, key)
    if got is None:
        secs = []
        rnd = lambda *a: _flop_round(*a, folder=char.OUT / rel.parent / "flop", secs=secs)
        try:
            setup, hold, _ = F.setup_hold(dut, corner.mos, corner.temp, vdd=corner.vdd, round_fn=rnd)
            got = {"key": key, "setup": setup, "hold": hold, "seconds": round(sum(secs), 1)}
        except RuntimeError as e:
            got = {"key": key, "error": str(e)[:200]}
        (char.OUT / rel).parent.mkdir(parents=True, exist_ok=True)
        (char.OUT / rel).write_text(json.dumps(got, indent=1))
    if "error" in got:
        PROBLEMS.append(f"{corner.name} {t.name} D setup/hold: {got['error']}")
        return {}
    setup, hold = got["setup"], got["hold"]
    edge = "rising" if t.kind == "ff" else "falling"
    return {"D": [(f"setup_{edge}", "CLK", setup * 1e-12, setup * 1e-12),
                  (f"hold_{edge}", "CLK", hold * 1e-12, hold * 1e-12)]}
