"""Verilog == ngspice: one stimulus applied to a cell's model in lib/olkeep.v (Icarus, with
-gspecify) and to its extracted netlist (ngspice, ideal ramps of the kit's second slew index,
the second load index on every output: the point the specify delays are taken at).

Stimulus: domino every input vector, each for two clock cycles (inputs change while the clock is
low; dual-rail inputs complementary); footless: inputs rise after CLKD rises and fall before
it falls; latches / flip-flops: the flop bench's data sequence (olkeep.bench.flop.SEQ) over as
many clocks, at the lab's stated low-clock period when it gives one (4 ns otherwise), the
latch also with data changes while transparent.
Checks: (1) the sampled outputs (end of every clock phase, VDD/2 threshold for ngspice) are
equal; (2) every ngspice output edge comes no later than the Liberty's delay + 10 % after its
cause (the Liberty gives the slowest vector), and within +-10 % of it where the cause is the
characterized (slowest) vector or a clock edge of a flip-flop: a Liberty whose delay was halved
fails here; (3) Icarus puts each edge at the Liberty delay (1 ps).
    python -m olkeep.views.vcheck [--corner typ] [cells...]
"""
import argparse
import itertools
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import kit
from ..bench import flop as F
from . import char, libparse, tools
from . import corners as C
from .liberty import lib_path
from .verilog import POINT, VERILOG, find_lab

OUT = char.BUILD / "vcheck"
TOL = 0.10          # the Liberty's delay +-10 %
HOLD_MARGIN = 0.15e-9   # D changes this long after the Liberty's hold time
ABS_TOL = 2e-12     # s: the simulator's own resolution on fast edges


@dataclass
class Stim:
    period: float
    events: list                      # (t 50 %, pin, 0/1), sorted
    samples: list                     # sample times
    init: dict                        # pin -> 0/1 at t = 0
    causes: list = field(default_factory=list)   # (t, pin, strict) edges that may move an output


def _vecs(t):
    base = [p for p in t.inputs if p not in t.comp]
    return [dict(zip(base, b)) for b in itertools.product((0, 1), repeat=len(base))]


def _twice(vecs):
    """Every vector for two clock cycles: inputs that stay high across a precharge must not
    keep the output high (a clock swapped with a data input shows there)."""
    return [v for v in vecs for _ in range(2)]


def stimulus(t, params, hold=0.0, mpw=0.0):
    """The stimulus; hold (s): the D hold time the corner's Liberty states (flip-flops and
    latches change D that long + HOLD_MARGIN after the capturing edge, so the data respects
    the cell's own constraints)."""
    ev, samples = [], []
    init = {p: 0 for p in t.inputs + t.clocks}
    init.update({c: 1 for c in t.comp})
    if t.kind == "domino":
        P = 4e-9
        worst = {tuple(sorted(char.worst_vector(t, o).items())) for o in t.outputs}
        causes = []
        for k, v in enumerate(_twice(_vecs(t))):
            t0 = 1e-9 + k * P
            for q in t.inputs:
                ev.append((t0 + P / 4, q, char._level(t, q, v)))
            ev += [(t0 + P / 2, t.clocks[0], 1), (t0 + P, t.clocks[0], 0)]
            strict = tuple(sorted(v.items())) in worst
            causes += [(t0 + P / 2, t.clocks[0], strict), (t0 + P, t.clocks[0], True)]
            samples += [t0 + P / 2 - 0.1e-9, t0 + P - 0.1e-9]
        n = 2 * len(_vecs(t))
    elif t.kind == "footless":
        P = 4e-9
        causes = []
        for k, v in enumerate(_twice(_vecs(t))):
            t0 = 1e-9 + k * P
            ev += [(t0 + P / 2, t.clocks[0], 1), (t0 + P, t.clocks[0], 0)]
            for q in t.inputs:
                if char._level(t, q, v):
                    ev += [(t0 + P / 2 + 0.4e-9, q, 1), (t0 + P - 0.5e-9, q, 0)]
            causes += [(t0 + P / 2 + 0.4e-9, "data", tuple(sorted(v.items())) in
                        {tuple(sorted(char.worst_vector(t, o).items())) for o in t.outputs}),
                       (t0 + P, t.clocks[0], True)]
            samples += [t0 + P / 2 - 0.1e-9, t0 + P - 0.1e-9]
        n = 2 * len(_vecs(t))
    else:
        # the lab's period, unless the Liberty's min pulse width asks for longer phases
        P = max(float(params.get("low_clock_period_ns", 4.0)) * 1e-9, 2 * mpw)
        seq = F.SEQ
        causes = []
        for k, d in enumerate(seq):
            t0 = 1e-9 + k * P           # CLK rises at t0 + P/2, falls at t0 + P
            # D moves after the previous capturing edge (ff: rise at t0 - P/2; latch: fall at t0)
            ev.append((t0 + max(hold, 0.0) + HOLD_MARGIN - (P / 2 if t.kind == "ff" else 0.0), "D", d))
            if t.kind == "latch" and k % 3 == 2:     # a change while transparent reaches Q
                ev.append((t0 + P / 2 + P / 4, "D", 1 - d))
                causes.append((t0 + P / 2 + P / 4, "D", False))
            ev += [(t0 + P / 2, "CLK", 1), (t0 + P, "CLK", 0)]
            causes.append((t0 + P / 2, "CLK", True))
            samples += [t0 + P / 2 - 0.05e-9, t0 + P - 0.05e-9]
        n = len(seq)
        if "CLK_N" in t.pins:
            ev += [(x, "CLK_N", 1 - v) for x, p, v in ev if p == "CLK"]
            init["CLK_N"] = 1
    ps = lambda x: round(x * 1e12) * 1e-12     # whole ps: Icarus and ngspice see the same times
    causes = sorted(((ps(c[0]),) + tuple(c[1:]) for c in causes), key=lambda c: c[0])
    ev = [(ps(e[0]),) + tuple(e[1:]) for e in ev]
    samples = [ps(x) for x in samples]
    ev, level = sorted(ev, key=lambda e: (e[0], e[1])), dict(init)
    kept = []
    for e in ev:                      # only real changes: ngspice's sources toggle at each
        if level.get(e[1], 0) != e[2]:
            kept.append(e)
            level[e[1]] = e[2]
    ev = kept
    return Stim(P, ev, samples, init, causes), 1e-9 + n * P + 0.5e-9


# ------------------------------------------------------------------ Icarus
def icarus(t, stim, t_end, verilog, work):
    ports = [p for p in t.pins if p not in ("VDD", "VSS")]
    ins = [p for p in ports if p not in t.outputs]
    L = ["`timescale 1ps/1ps", "module tb;"]
    L += [f"  reg {p} = 1'b{stim.init.get(p, 0)};" for p in ins]
    L += [f"  wire {o};" for o in t.outputs]
    L.append(f"  {t.name} dut ({', '.join(f'.{p}({p})' for p in ports)});")
    for o in t.outputs:
        L.append(f'  always @({o}) $display("E %0d {o} %b", $time, {o});')
    L.append("  initial begin")
    now = 0
    for tt, p, v in stim.events:
        at_ps = round(tt * 1e12)
        L.append(f"    #{at_ps - now} {p} = 1'b{v};")
        now = at_ps
    L.append(f"    #{max(0, round(t_end * 1e12) - now)} $finish;")
    L.append("  end")
    for k, s in enumerate(stim.samples):
        L.append(f'  initial #{round(s * 1e12)} $display("S {k} ' + " ".join(f"%b" for _ in t.outputs)
                 + f'", {", ".join(t.outputs)});')
    L.append("endmodule")
    work.mkdir(parents=True, exist_ok=True)
    tb = work / "tb.v"
    tb.write_text("\n".join(L) + "\n")
    exe = work / "tb.vvp"
    code, out, _ = tools._run(["iverilog", "-gspecify", "-o", str(exe), str(verilog), str(tb)])
    if code:
        raise RuntimeError(f"iverilog failed: {out[-1500:]}")
    code, out, _ = tools.vvp(exe, cwd=work)
    samples = {}
    edges = []
    for line in out.splitlines():
        tok = line.split()
        if tok[:1] == ["S"]:
            samples[int(tok[1])] = [int(x) if x in "01" else None for x in tok[2:]]
        elif tok[:1] == ["E"] and tok[3] in "01":
            edges.append((int(tok[1]) * 1e-12, tok[2], int(tok[3])))
    return [samples.get(k) for k in range(len(stim.samples))], edges


# ------------------------------------------------------------------ ngspice
def ngspice(t, stim, t_end, corner, load, work):
    s = char.Session(t, corner)
    tag, n = s.instance({}, load)
    for p in t.inputs + t.clocks + (["CLK_N"] if "CLK_N" in t.pins and "CLK_N" not in t.clocks else []):
        s.edges(n[p], stim.init.get(p, 0), [e for e, q, v in stim.events if q == p], C.indices()[0][POINT[0]] * 1e-9)
    s.stop = t_end
    s.want(*(f"v({n[o]})" for o in t.outputs), *(f"v({n[p]})" for p in t.inputs + t.clocks))
    work.mkdir(parents=True, exist_ok=True)
    data = work / "out.txt"
    if data.exists():
        data.unlink()
    (work / "deck.sp").write_text(s.text(data))
    res = kit.run_ngspice(work / "deck.sp", timeout=3600)
    if not data.exists():
        raise RuntimeError(f"ngspice failed: {res.stdout[-1500:]}")
    w = char.read_wrdata(data)
    data.unlink()
    tt, vdd = w["time"], corner.vdd
    samples = [[int(char.at(tt, w[f"v({n[o]})"], s_) > vdd / 2) for o in t.outputs] for s_ in stim.samples]
    edges = []
    for o in t.outputs:
        y = w[f"v({n[o]})"] - vdd / 2
        for k in np.nonzero(np.sign(y[:-1]) != np.sign(y[1:]))[0]:
            if y[k] == 0:
                continue
            te = tt[k] - y[k] * (tt[k + 1] - tt[k]) / (y[k + 1] - y[k])
            edges.append((float(te), o, int(y[k + 1] > 0)))
    return samples, sorted(edges)


# ------------------------------------------------------------------ the Liberty's windows
def lib_delays(lib_file, cell):
    """{(related, out, rise|fall): ns} at POINT from a Liberty file."""
    lib = libparse.parse(Path(lib_file).read_text())
    cg = lib.find("cell", cell)
    if cg is None:
        raise KeyError(f"{cell} not in {lib_file}")
    out = {}
    for p in cg.all("pin"):
        for tm in p.all("timing"):
            for k in ("cell_rise", "cell_fall"):
                g = tm.find(k)
                if g is None:
                    continue
                i1, i2, rows = libparse.table(g)
                out[(tm.attr("related_pin"), p.name, k[5:])] = rows[min(POINT[0], len(i1) - 1)][min(POINT[1], len(i2) - 1)] * 1e-9
    return out


def _cause(stim, te):
    before = [c for c in stim.causes if c[0] <= te + 1e-12]
    return before[-1] if before else None


def check_edges(t, stim, edges, dl, strict_only=False):
    """[problem] for ngspice edges outside the Liberty window."""
    bad = []
    first = stim.causes[0][0] if stim.causes else 0.0
    for te, o, v in edges:
        if t.kind in ("ff", "latch") and te < first + 1e-12:
            continue                  # its state before the first capture is undefined
        c = _cause(stim, te)
        if c is None:
            bad.append(f"{o} {'rises' if v else 'falls'} at {te * 1e9:.3f} ns with no input edge before it")
            continue
        tc, pin, strict = c
        rel = [k for k in dl if k[1] == o and k[2] == ("rise" if v else "fall") and
               (k[0] == pin or (pin == "data" and k[0] in t.inputs))]
        if not rel:
            bad.append(f"{o} {'rise' if v else 'fall'} after {pin} at {tc * 1e9:.3f} ns: no Liberty arc")
            continue
        d = max(dl[k] for k in rel)
        got = te - tc
        if got > d * (1 + TOL) + ABS_TOL or (strict and got < d * (1 - TOL) - ABS_TOL):
            bad.append(f"{o} {'rise' if v else 'fall'} {got * 1e12:.1f} ps after {pin} at {tc * 1e9:.3f} ns; "
                       f"Liberty {d * 1e12:.1f} ps ({'+-' if strict else '+'}{TOL:.0%})")
    return bad


@dataclass
class Result:
    cell: str
    corner: str
    ok: bool
    function_ok: bool
    problems: list
    samples: int
    edges: int


@dataclass
class Spice:
    """One ngspice run of a cell on the stimulus (reusable against other models/Liberty)."""
    target: object
    stim: Stim
    t_end: float
    samples: list
    edges: list


def simulate(lab, name, corner_name="typ", target=None, work=None, lib_file=None):
    from ..lab import load_lab
    from .targets import lab_target
    corner = C.corner(corner_name)
    t = target or lab_target(lab, name)
    lib = lib_file or lib_path(corner_name)
    stim, t_end = stimulus(t, load_lab(lab).cell(name).params, _hold(lib, name), _mpw(lib, name))
    work = Path(work or OUT / corner_name / t.name)
    load = min(C.indices()[1][POINT[1]], _max_cap(lib_file or lib_path(corner_name), name)) * 1e-12
    ss, se = ngspice(t, stim, t_end, corner, load, work / "ngspice")
    return Spice(t, stim, t_end, ss, se)


def compare(sp, name, lib_file, verilog, work, corner_name="typ"):
    """Result of the Verilog model and the Liberty against one ngspice run."""
    t, stim = sp.target, sp.stim
    dl = lib_delays(lib_file, name)
    vs, ve = icarus(_renamed(t, name), stim, sp.t_end, verilog, Path(work) / "icarus")
    problems = []
    for k, (a, b) in enumerate(zip(vs, sp.samples)):
        if a != b and not (a and None in a):     # Verilog x: before the first capture
            problems.append(f"sample {k} at {stim.samples[k] * 1e9:.2f} ns: Verilog {a} ngspice {b} ({t.outputs})")
    problems += check_edges(t, stim, sp.edges, dl)
    dv = lib_delays(lib_path("typ"), name)     # the model's specify comes from the typ Liberty
    for te, o, v in ve:
        c = _cause(stim, te)
        if c and te > 0.5e-9:
            rel = [dv[k] for k in dv if k[1] == o and k[2] == ("rise" if v else "fall") and
                   (k[0] == c[1] or (c[1] == "data" and k[0] in t.inputs))]
            if rel and not any(abs((te - c[0]) - d) <= 1.5e-12 for d in rel):
                problems.append(f"Icarus {o} edge {(te - c[0]) * 1e12:.1f} ps after {c[1]}: not a Liberty delay")
    fn_ok = not any(p.startswith("sample") for p in problems)
    return Result(name, corner_name, not problems, fn_ok, problems, len(stim.samples), len(sp.edges))


def run(lab, name, corner_name="typ", lib_file=None, verilog=None, target=None, work=None):
    """Verilog == ngspice for one cell (target: a char.Target; default our extracted cell)."""
    lib_file = Path(lib_file or lib_path(corner_name))
    work = Path(work or OUT / corner_name / name)
    sp = simulate(lab, name, corner_name, target, work, lib_file)
    return compare(sp, name, lib_file, Path(verilog or VERILOG), work, corner_name)


def _renamed(t, name):
    import dataclasses
    return dataclasses.replace(t, name=name)


def _hold(lib_file, cell):
    """The largest hold constraint on the cell's D pin (s), 0 if none."""
    from .verilog import constraints
    cs = constraints(libparse.parse(Path(lib_file).read_text()).find("cell", cell)).get("D", {})
    vals = [v for (tt, _), v in cs.items() if tt.startswith("hold")]
    return max(vals) * 1e-9 if vals else 0.0


def _mpw(lib_file, cell):
    """The Liberty's min pulse width of the cell's clock (s, the larger of high/low), 0 if none."""
    cg = libparse.parse(Path(lib_file).read_text()).find("cell", cell)
    vals = [float(p.attr(k)) for p in cg.all("pin") for k in ("min_pulse_width_high", "min_pulse_width_low")
            if p.attr(k)]
    return max(vals) * 1e-9 if vals else 0.0


def _max_cap(lib_file, cell):
    lib = libparse.parse(Path(lib_file).read_text())
    caps = [float(p.attr("max_capacitance")) for p in lib.find("cell", cell).all("pin") if p.attr("max_capacitance")]
    return min(caps) if caps else 1.0


REPORT = Path(__file__).resolve().parents[2] / "reports" / "verilog-vs-ngspice.md"


def report(corners=("typ", "slow"), jobs=3):
    """reports/verilog-vs-ngspice.md: every cell of the typ Liberty at each corner."""
    import time
    from concurrent.futures import ThreadPoolExecutor
    t0 = time.time()
    names = sorted(c.name for c in libparse.parse(lib_path("typ").read_text()).all("cell"))
    todo = [(n, k) for k in corners for n in names]
    with ThreadPoolExecutor(jobs) as ex:
        res = list(ex.map(lambda j: run(find_lab(j[0]), j[0], j[1]), todo))
    L = ["# Verilog == ngspice", "",
         f"Regenerate: `.venv/bin/python -m olkeep.views.vcheck --report` ({time.time() - t0:.0f} s, {jobs} sessions). "
         "Each cell's model in lib/olkeep.v (Icarus, -gspecify) and its klayout-pex netlist (ngspice) on one "
         "stimulus (olkeep/views/vcheck.py): samples at the end of every clock phase must be equal; every "
         "ngspice output edge must come no later than the corner's Liberty delay + 10 % after its cause (and "
         "within +-10 % for the characterized vector / a flip-flop's clock); Icarus's edges must sit at the typ "
         "Liberty delays.", "",
         "| cell | corner | samples | ngspice edges | verdict | first problem |", "|---|---|---|---|---|---|"]
    for r in res:
        L.append(f"| {r.cell} | {r.corner} | {r.samples} | {r.edges} | {'equal' if r.ok else 'differ'} | "
                 f"{(r.problems[0] if r.problems else '-').replace('|', '/')} |")
    L.append("")
    for r in res:
        if not r.ok:
            L.append(f"- {r.cell} ({r.cell} Verilog == ngspice, {r.corner}): {len(r.problems)} problem(s): **NOT met**.")
    REPORT.write_text("\n".join(L) + "\n")
    return REPORT, res


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("cells", nargs="*")
    ap.add_argument("--corner", default="typ")
    ap.add_argument("--report", action="store_true")
    a = ap.parse_args(argv)
    if a.report:
        path, res = report()
        print(path)
        return 0
    lib = libparse.parse(lib_path(a.corner).read_text())
    names = a.cells or sorted(c.name for c in lib.all("cell"))
    bad = 0
    for n in names:
        r = run(find_lab(n), n, a.corner)
        bad += not r.ok
        print(f"{n} {a.corner}: {'ok' if r.ok else 'FAIL'} ({r.samples} samples, {r.edges} edges) {r.problems[:3]}")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
