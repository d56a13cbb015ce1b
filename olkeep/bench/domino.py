"""Schematic bench for the domino labs (1-3): truth table and evaluate delay, next to the kit.

Each cell's CDL is turned into an X-card subckt under build/bench/domino/ and run at mos_tt
27 C. All input vectors of a cell go in ONE ngspice run: every clock cycle precharges, then
evaluates one vector; the outputs are read at the end of each phase.  The kit's static
neighbour (lab.yaml `static`) is simulated on the same load and slew.

    .venv/bin/python -m olkeep.bench.domino [--report] [cells...]
"""
import itertools
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from .. import kit
from ..lab import all_labs, load_cell, load_lab
from .deck import BUILD, Deck, ramp, subckt_text, write_include

OUT_DIR = BUILD / "bench" / "domino"
REPORT = Path(__file__).resolve().parents[2] / "reports" / "schematic_domino.md"
PERIOD = 2e-9          # one vector per clock cycle: 1 ns precharge, 1 ns evaluate
CLOCKS = ("CLK", "CLKD")
FOOTLESS_FALL_LEAD = 0.15e-9   # footless inputs fall this long before CLKD does (footed stage reset)
SUPPLIES = ("VDD", "VSS")


def parse_function(text, pins=()):
    """'X = A & B' -> {out: python expr}. '!N' is NOT N; each input's complement N_N is
    defined too.  A dual-rail output X_N on the subckt (pins) is the complement of X."""
    outs = {}
    for part in text.split(";"):
        lhs, _, rhs = part.partition("=")
        if not rhs.strip():
            raise ValueError(f"function {text!r}: expected 'OUT = expr'")
        outs[lhs.strip()] = "(" + _nots(rhs.strip()) + ")"
    for o in list(outs):
        if f"{o}_N" in pins and f"{o}_N" not in outs:
            outs[f"{o}_N"] = f"(not {outs[o]})"
    return outs


def _nots(e):
    """Rewrite '!N' and '!(...)' as '(not ...)' so NOT binds tighter than & | ^."""
    e = re.sub(r"!\s*(\w+)", r"(not \1)", e)
    while "!" in e:
        i = e.index("!")
        j, depth = e.index("(", i), 0
        for k in range(j, len(e)):
            depth += {"(": 1, ")": -1}.get(e[k], 0)
            if depth == 0:
                break
        e = e[:i] + "(not " + e[j:k + 1] + ")" + e[k + 1:]
    return e


def evaluate(outs, values):
    """{out: 0/1} for base input values {pin: 0/1}."""
    env = {k: bool(v) for k, v in values.items()}
    env.update({f"{k}_N": not bool(v) for k, v in values.items()})
    return {o: int(bool(eval(e, {"__builtins__": {}}, env))) for o, e in outs.items()}


def domino_labs():
    """Labs whose cells all have a 'function' and a clock pin in CLOCKS (labs 1-3)."""
    out = []
    for lab in all_labs():
        lb = load_lab(lab)
        if all("function" in c.params and "static" in c.params for c in lb.cells):
            out.append(lb)
    return out


@dataclass
class Pins:
    clock: str
    outputs: list
    base: list                                  # logic inputs (complements derived)
    comp: dict = field(default_factory=dict)    # complement pin -> base pin


def classify(cell, outs):
    clk = [p for p in cell.pins if p in CLOCKS]
    if len(clk) != 1:
        raise ValueError(f"{cell.name}: needs exactly one clock pin of {CLOCKS}")
    ins = [p for p in cell.pins if p not in outs and p not in SUPPLIES and p not in clk]
    comp = {p: p[:-2] for p in ins if p.endswith("_N") and p[:-2] in ins}
    base = [p for p in ins if p not in comp]
    missing = set(outs) - set(cell.pins)
    if missing:
        raise ValueError(f"{cell.name}: function names outputs {missing} not on the subckt")
    return Pins(clk[0], list(outs), base, comp)


@dataclass
class CellResult:
    name: str
    lab: str
    vectors: int = 0
    failures: list = field(default_factory=list)
    eval_ps: float = float("nan")        # worst evaluate delay to a rising output
    eval_vector: str = ""
    pre_ps: float = float("nan")         # worst precharge delay (clock fall -> output fall)
    static: str = ""
    static_rise_ps: float = float("nan")
    static_fall_ps: float = float("nan")
    keeper_ratio: float = float("nan")   # keeper current / weakest pull-down current
    sim_s: float = 0.0

    @property
    def ok(self):
        return self.vectors > 0 and not self.failures


def _vec_name(v):
    return " ".join(f"{k}={v[k]}" for k in v)


def simulate_cell(lb, lc, corner="mos_tt", temp=27):
    cell = load_cell(lb, lc.name)
    outs = parse_function(lc.params["function"], cell.pins)
    pins = classify(cell, outs)
    footless = pins.clock == "CLKD"
    p = lc.params
    vdd, half = 1.2, 0.6
    load = p["load_fF"] * 1e-15
    tclk, tin = ramp(p["clk_slew_ps"] * 1e-12), ramp(p.get("slew_ps", 96.6) * 1e-12)
    setup = p.get("setup_ps", 100) * 1e-12
    vectors = [dict(zip(pins.base, bits)) for bits in itertools.product((0, 1), repeat=len(pins.base))]

    d = Deck(corner, temp, vdd, title=f"domino truth table {cell.name}")
    inc = write_include([subckt_text(cell)], OUT_DIR / f"{cell.name}.inc")
    d.include(inc)
    d.line(f"Xdut {' '.join(p_.lower() for p_ in cell.pins)} {cell.name}")
    for o in pins.outputs:
        d.line(f"Cl_{o} {o.lower()} 0 {load:.4g}")
    # clock: low (precharge) for the first half of each cycle, high (evaluate) for the second
    d.pulse("clk", pins.clock.lower(), PERIOD / 2, tclk, PERIOD / 2 - tclk, PERIOD)
    n = len(vectors)
    for pin in pins.base + list(pins.comp):
        base = pins.comp.get(pin, pin)
        inv = pin in pins.comp
        pts, level = [(0, 0.0)], 0.0
        for k, v in enumerate(vectors):
            t0 = k * PERIOD
            val = (1 - v[base]) if inv else v[base]
            if footless:
                # inputs come from a footed stage: low while precharging, rise after CLKD
                up = t0 + PERIOD / 2 + setup
                if val:
                    pts += [(up, 0.0), (up + tin, vdd), (t0 + PERIOD - FOOTLESS_FALL_LEAD, vdd),
                            (t0 + PERIOD - FOOTLESS_FALL_LEAD + tin, 0.0)]
            else:
                tsw = t0 + PERIOD / 4        # change while the foot is off
                pts += [(tsw, level), (tsw + tin, val * vdd)]
                level = val * vdd
        d.pwl(f"in_{pin}", pin.lower(), pts)
    d.set_tran(2e-12, n * PERIOD + PERIOD / 2)   # a last precharge for the final pd_ measure
    clk = pins.clock.lower()
    for k, v in enumerate(vectors):
        t0 = k * PERIOD
        exp = evaluate(outs, v)
        for o in pins.outputs:
            ol = o.lower()
            d.measure(f"tran pre_{k}_{ol} FIND v({ol}) AT={t0 + PERIOD / 2 - 5e-12:.6g}")
            d.measure(f"tran ev_{k}_{ol} FIND v({ol}) AT={t0 + PERIOD - 20e-12:.6g}")
            if exp[o]:
                trig = f"v({clk}) VAL={half} RISE=1"
                if footless:    # no foot: the evaluate edge is the arriving input
                    ins = [b for b in pins.base if v[b]] + [c for c, b in pins.comp.items() if not v[b]]
                    trig = f"v({ins[0].lower()}) VAL={half} RISE=1" if ins else f"v({clk}) VAL={half} RISE=1"
                d.measure(f"tran d_{k}_{ol} TRIG {trig} TD={t0 + PERIOD / 4:.6g} "
                          f"TARG v({ol}) VAL={half} RISE=1 TD={t0 + PERIOD / 4:.6g}")
                tn = t0 + PERIOD * 0.9
                d.measure(f"tran pd_{k}_{ol} TRIG v({clk}) VAL={half} FALL=1 TD={tn:.6g} "
                          f"TARG v({ol}) VAL={half} FALL=1 TD={tn:.6g}")
    res = d.run(OUT_DIR / f"{cell.name}.sp")
    r = CellResult(cell.name, lb.name, vectors=n, sim_s=res.seconds)
    errs = [l for l in res.stdout.splitlines() if l.startswith("Error")]
    if not res.ok and (not res.measures or any("measure" not in l for l in errs)):
        r.failures.append("ngspice failed: " + res.stdout[-800:])
        return r
    # a failed .meas (an edge that never came) leaves its key out and is judged below
    m = res.measures
    for k, v in enumerate(vectors):
        exp = evaluate(outs, v)
        for o in pins.outputs:
            ol = o.lower()
            pre, ev = m.get(f"pre_{k}_{ol}"), m.get(f"ev_{k}_{ol}")
            if pre is None or pre > 0.1 * vdd:
                r.failures.append(f"{_vec_name(v)}: {o} not precharged low ({pre})")
            want = vdd if exp[o] else 0.0
            if ev is None or abs(ev - want) > 0.1 * vdd:
                r.failures.append(f"{_vec_name(v)}: {o}={ev} after evaluate, expected {exp[o]}")
            if exp[o]:
                dl, pd = m.get(f"d_{k}_{ol}"), m.get(f"pd_{k}_{ol}")
                if dl is None:
                    r.failures.append(f"{_vec_name(v)}: no evaluate edge on {o}")
                if dl is not None and not dl <= r.eval_ps * 1e-12:
                    r.eval_ps, r.eval_vector = dl * 1e12, _vec_name(v)
                if pd is not None and not pd <= r.pre_ps * 1e-12:
                    r.pre_ps = pd * 1e12
    return r


def hold_time_ns(lb, lc, corner="mos_ss", temp=125, tmax=2e-6):
    """How long dyn holds in evaluate with every input at input_noise_mV (none conducting):
    ns from CLK rise until an output crosses VDD/2, i.e. until dyn has fallen through the
    output inverter's (the next stage's) switching point. None if it holds past tmax.
    The hold test passes when half the stated low-clock period is shorter than this."""
    cell = load_cell(lb, lc.name)
    pins = classify(cell, parse_function(lc.params["function"], cell.pins))
    vdd, noise = 1.2, lc.params["input_noise_mV"] * 1e-3
    d = Deck(corner, temp, vdd, title=f"domino hold {cell.name}")
    d.include(write_include([subckt_text(cell)], OUT_DIR / f"{cell.name}.inc"))
    d.line(f"Xdut {' '.join(p_.lower() for p_ in cell.pins)} {cell.name}")
    for o in pins.outputs:
        d.line(f"Cl_{o} {o.lower()} 0 {lc.params['load_fF'] * 1e-15:.4g}")
    tclk = ramp(lc.params["clk_slew_ps"] * 1e-12)
    d.pwl("clk", pins.clock.lower(), [(0, 0), (1e-9, 0), (1e-9 + tclk, vdd)])
    for pin in pins.base + list(pins.comp):
        d.dc_source(f"in_{pin}", pin.lower(), noise)
    d.set_tran(10e-12, tmax, maxstep=tmax / 400)
    for o in pins.outputs:
        d.measure(f"tran h_{o.lower()} WHEN v({o.lower()})={vdd / 2} RISE=1")
    res = d.run(OUT_DIR / f"hold_{cell.name}_{corner}_{temp}.sp")
    ts = [res.measures[f"h_{o.lower()}"] for o in pins.outputs if f"h_{o.lower()}" in res.measures]
    return (min(ts) - 1e-9) * 1e9 if ts else None


def keeper_ratio(lb, lc, corner="mos_tt", temp=27):
    """Keeper current / weakest pull-down current, both with dyn at VDD/2 (the contention
    the evaluate edge must win). Keepers: PMOS from VDD to a precharged node, gated by an output."""
    cell = load_cell(lb, lc.name)
    outs = parse_function(lc.params["function"], cell.pins)
    pins = classify(cell, outs)
    keepers = [d for d in cell.devices if d.kind == "pmos" and d.g in pins.outputs]
    if not keepers:
        return None
    vdd, half = 1.2, 0.6
    # a keeper may be a stack: its inner nets touch keeper devices only
    knets = {n for k in keepers for n in (k.d, k.s)}
    inner = {n for n in knets if n not in cell.pins
             and all(dv in keepers for dv in cell.devices if n in (dv.d, dv.s, dv.g))}
    dyns = sorted(knets - inner - {"VDD", "VSS"})
    d = Deck(corner, temp, vdd, title=f"keeper ratio {cell.name}")
    d.include(write_include([subckt_text(cell, name=cell.name + "_pd", extra_pins=dyns,
                                         drop={k.name for k in keepers})], OUT_DIR / f"{cell.name}_pd.inc"))
    d.line(f"Xdut {' '.join(p_.lower() for p_ in cell.pins + dyns)} {cell.name}_pd")
    for n in dyns:
        d.dc_source(f"dyn_{n}", n, half)
    for o in pins.outputs:
        d.dc_source(f"out_{o}", o.lower(), 0)     # outputs held low: the keeper-on state
    d.dc_source("clk", pins.clock.lower(), vdd)
    vectors = [dict(zip(pins.base, b)) for b in itertools.product((0, 1), repeat=len(pins.base))]
    for pin in pins.base + list(pins.comp):
        base, inv = pins.comp.get(pin, pin), pin in pins.comp
        pts = []
        for k, v in enumerate(vectors):
            val = (1 - v[base]) if inv else v[base]
            pts += [(k * 1e-9 + 1e-12, val * vdd), ((k + 1) * 1e-9, val * vdd)]
        d.pwl(f"in_{pin}", pin.lower(), pts)
    # the first dynamic node's keeper branch alone, gates on, dyn held at VDD/2
    branch, todo = [], {dyns[0]}
    while todo:
        n = todo.pop()
        for k in keepers:
            if n in (k.d, k.s) and k not in branch:
                branch.append(k)
                todo |= {k.d, k.s} & inner
    ren = {dyns[0]: "kd", "VDD": "vdd"}
    for k in branch:
        d.line(f"XK{k.name} {ren.get(k.d, 'k_' + k.d)} 0 {ren.get(k.s, 'k_' + k.s)} vdd "
               f"{k.model} w={k.w}u l={k.l}u ng={k.fingers}")
    d.dc_source("kd", "kd", half)
    d.set_tran(10e-12, len(vectors) * 1e-9, maxstep=50e-12)
    d.measure(f"tran ik FIND i(vkd) AT=0.5n")
    rails = {n: [o for o in pins.outputs if any(k.d == n and k.g == o for k in keepers)][0] for n in dyns}
    for k, v in enumerate(vectors):
        for n in dyns:
            d.measure(f"tran ipd_{k}_{n} FIND i(vdyn_{n}) AT={k + 0.9:.3g}n")
    res = d.run(OUT_DIR / f"keeper_{cell.name}.sp")
    ik = abs(res.measures["ik"])
    worst = min(abs(res.measures[f"ipd_{k}_{n}"]) for k, v in enumerate(vectors) for n in dyns
                if evaluate(outs, v)[rails[n]])
    return ik / worst


# ------------------------------------------------------------------ kit static neighbour
def kit_pins(name):
    text = kit.stdcell_spice().read_text()
    m = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*)$", text, re.M | re.I)
    if not m:
        raise ValueError(f"kit cell {name} not in {kit.stdcell_spice()}")
    return m.group(1).split()


def static_arcs(ins, expr):
    """[(pin, other inputs, positive unate)]: per input, the first assignment of the others
    that lets it through (shared by the schematic and extracted benches)."""
    arcs = []
    for p in ins:
        for bits in itertools.product((0, 1), repeat=len(ins) - 1):
            rest = dict(zip([q for q in ins if q != p], bits))
            f0 = evaluate({"o": expr}, {**rest, p: 0})["o"]
            f1 = evaluate({"o": expr}, {**rest, p: 1})["o"]
            if f0 != f1:
                arcs.append((p, rest, f1 > f0))
                break
    return arcs


def simulate_static(name, func_outs, load_fF, slew_ps, corner="mos_tt", temp=27):
    """Worst (rise, fall) delay in ps of a kit cell over every sensitised input arc."""
    pins = kit_pins(name)
    out, ins = pins[0], [p for p in pins[1:] if p not in SUPPLIES]
    expr = next(iter(func_outs.values()))
    seg, vdd, half, tin = 2e-9, 1.2, 0.6, ramp(slew_ps * 1e-12)
    arcs = static_arcs(ins, expr)
    d = Deck(corner, temp, vdd, title=f"kit static {name}")
    d.include(kit.stdcell_spice())
    d.line(f"Xref {' '.join(q.lower() if q not in SUPPLIES else q.lower() for q in pins)} {name}")
    d.line(f"Cl {out.lower()} 0 {load_fF * 1e-15:.4g}")
    for q in ins:
        pts, level = [(0, 0.0)], 0.0
        for k, (p, rest, _) in enumerate(arcs):
            t0 = k * seg
            if q == p:
                pts += [(t0 + 0.1e-9, level), (t0 + 0.1e-9 + tin, 0.0), (t0 + 0.5e-9, 0.0),
                        (t0 + 0.5e-9 + tin, vdd), (t0 + 1.5e-9, vdd), (t0 + 1.5e-9 + tin, 0.0)]
                level = 0.0
            else:
                pts += [(t0 + 0.1e-9, level), (t0 + 0.1e-9 + tin, rest[q] * vdd)]
                level = rest[q] * vdd
        d.pwl(f"in_{q}", q.lower(), pts)
    d.set_tran(2e-12, len(arcs) * seg + 0.37e-9)
    ol = out.lower()
    for k, (p, _, pos) in enumerate(arcs):
        t0 = k * seg
        e1, e2 = ("RISE", "FALL") if pos else ("FALL", "RISE")
        d.measure(f"tran a_{k} TRIG v({p.lower()}) VAL={half} RISE=1 TD={t0:.6g} "
                  f"TARG v({ol}) VAL={half} {e1}=1 TD={t0:.6g}")
        d.measure(f"tran b_{k} TRIG v({p.lower()}) VAL={half} FALL=1 TD={t0 + 1e-9:.6g} "
                  f"TARG v({ol}) VAL={half} {e2}=1 TD={t0 + 1e-9:.6g}")
    res = d.run(OUT_DIR / f"static_{name}.sp")
    if not res.ok:
        raise RuntimeError(f"kit bench {name} failed:\n{res.stdout[-1500:]}")
    rise, fall = 0.0, 0.0
    for k, (_, _, pos) in enumerate(arcs):
        a, b = res.measures[f"a_{k}"] * 1e12, res.measures[f"b_{k}"] * 1e12
        r_, f_ = (a, b) if pos else (b, a)
        rise, fall = max(rise, r_), max(fall, f_)
    return rise, fall


def run_all(names=None):
    results = []
    for lb in domino_labs():
        for lc in lb.cells:
            if names and lc.name not in names:
                continue
            r = simulate_cell(lb, lc)
            r.static = lc.params["static"]
            kr = keeper_ratio(lb, lc)
            r.keeper_ratio = float("nan") if kr is None else kr
            # static_function: the kit neighbour's own function when it differs (a22oi inverts)
            outs = parse_function(lc.params.get("static_function", lc.params["function"]))
            r.static_rise_ps, r.static_fall_ps = simulate_static(
                r.static, outs, lc.params["load_fF"],
                lc.params.get("slew_ps", 96.6))
            results.append(r)
    return results


def report_text(results):
    lines = ["# Domino cells at schematic level (labs 1-3)", "",
             "Made by `.venv/bin/python -m olkeep.bench.domino --report` (mos_tt, 27 C, 1.2 V; "
             "X-card netlists of our CDL with estimated ad/as/pd/ps, no layout parasitics).",
             "Every input vector is precharged then evaluated in one ngspice run per cell; X (and X_N) "
             "is checked low at the end of precharge and against the truth table at the end of evaluate.",
             "Load and slews are each cell's lab.yaml values (23.4 fF, 96.6 ps 20-80 % on inputs and clock).",
             "Domino delay: CLK rise -> X rise, worst vector (footless lab2: last input rise -> X rise). "
             "Static: the kit neighbour, worst sensitised input arc, on the same bench.", "",
             "| cell | vectors | truth table | eval delay ps (vector) | precharge ps | kit cell | kit rise/fall ps | eval / kit worst | keeper / pull-down |",
             "|---|---|---|---|---|---|---|---|---|"]
    for r in results:
        worst = max(r.static_rise_ps, r.static_fall_ps)
        lines.append(f"| {r.name} | {r.vectors} | {'pass' if r.ok else 'FAIL'} | {r.eval_ps:.1f} ({r.eval_vector}) | "
                     f"{r.pre_ps:.1f} | {r.static} | {r.static_rise_ps:.1f} / {r.static_fall_ps:.1f} | "
                     f"{r.eval_ps / worst:.2f} | {'-' if r.keeper_ratio != r.keeper_ratio else f'{r.keeper_ratio:.2f}'} |")
    lines += ["", "Sizing: labs 1-2 start from the hand sheet (every pull-down device and the foot 0.9 um, one "
              "finger; precharge 0.6 um; output inverter P 2.12 um in 2 fingers / N 0.6 um); the method in "
              "labs/lab1/README.md (`python -m olkeep.sizing_method lab1 --apply`, reports/sizing_lab1.md) widens "
              "the foot and output PMOS of buf_k, buf_nk and and2_k and narrows precharge and output NMOS to 0.45 um "
              "in buf_k, buf_nk, and2_k and and3_k; lab 3 by hand (every pull-down and foot 0.9 um, precharge 0.6 um, "
              "output P 2.12 / N 0.6 um, one 0.30 um keeper). Lab 1/2 keepers are two 0.30 um PMOS in series "
              "(L is fixed at 0.13 um). The keeper / pull-down column is the measured current ratio with dyn at "
              "VDD/2 (mos_tt 27 C).",
              "Hold (mos_ss 125 C, input_noise_mV on every input): tests/test_bench_domino.py checks each "
              "cell holds for half its lab.yaml low_clock_period_ns and that each no-keeper twin fails "
              "its keeper cell's period (bench.domino.hold_time_ns)."]
    bad = [f"- {r.name}: {f}" for r in results for f in r.failures]
    if bad:
        lines += ["", "Failures:"] + bad
    return "\n".join(lines) + "\n"


def main(argv):
    report = "--report" in argv
    names = [a for a in argv if not a.startswith("-")]
    results = run_all(names or None)
    text = report_text(results)
    print(text)
    if report:
        REPORT.parent.mkdir(parents=True, exist_ok=True)
        REPORT.write_text(text)
    return 0 if all(r.ok for r in results) else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
