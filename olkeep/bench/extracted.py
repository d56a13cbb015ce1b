"""Domino benches on a schematic OR a klayout-pex netlist, one ngspice session per corner.

A bench item is one cell (lab parameters + a Netlist: the schematic X-card subckt or the
pex wrapper). For each item the session's deck holds four independent instances:
  D  delay / energy: inputs and clock through the kit's sg13g2_inv_1, the lab load on X.
     Cycles (2 ns, CLK low = precharge first): 2 idle cycles (output staying low; energy of
     the 2nd), then every minimal evaluating vector (the worst vector is one of them: more
     conducting inputs only speed evaluation) and the first again, then idle, then CLK held
     low for leakage. Delay = CLK pin 50 % -> X 50 %; energy = VDD x charge from the cell's
     own VDD source over one cycle (the last switching cycle includes the recharge of the
     previous evaluation, so it is the steady-state switching energy).
  S  setup: an evaluating vector whose inputs reach 50 % setup_ps before the CLK 50 % (X must
     rise), then the same inputs falling setup_ps before the next evaluate edge: no false
     discharge, margin = min dyn during that evaluation - VM.
  H  hold: CLK rises and stays high; every input at input_noise_mV (DC); margin = dyn at the
     end of the window (half the low-clock period) - VM, and the time dyn crosses VM.
  VM the cell's output inverter (the schematic's devices gated by dyn) with input tied to
     output: its switching point at this corner and temperature.
Kit static cells (comparison) get a D-like instance: worst sensitised arc, energy per
input toggle cycle, leakage.

    .venv/bin/python -m olkeep.bench.extracted --corner mos_tt --temp 27 [--schematic]
"""
import argparse
import dataclasses
import itertools
import math
import re
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from .. import kit
from ..lab import load_cell, load_lab
from .deck import BUILD, Deck, _device_card, ramp, subckt_text, write_include
from .domino import FOOTLESS_FALL_LEAD, classify, evaluate, kit_pins, parse_function, static_arcs
from . import flop_grade

OUT = BUILD / "bench" / "extracted"
T = 2e-9              # clock cycle of the D and S instances
T0 = 0.2e-9           # start of the first cycle
DRV_CELL = "sg13g2_inv_1"  # kit driver for inputs and clock
DRV = "kit_sch_" + DRV_CELL


@dataclass
class Netlist:
    """Something to instantiate: include file, subckt, pin order, internal nets by name."""
    include: str
    subckt: str
    pins: list
    probes: dict = field(default_factory=dict)   # net -> node inside the subckt instance
    kind: str = "schematic"                      # schematic | RC | CC

    def node(self, inst, net):
        return f"{inst}.{self.probes[net]}"


def schematic_netlist(cell):
    inc = write_include([subckt_text(cell, name=f"sch_{cell.name}")], OUT / "sch" / f"{cell.name}.inc")
    return Netlist(str(inc), f"sch_{cell.name}", list(cell.pins), {n: n for n in ("dyn",) if n in cell.nets()})


def pex_netlist(p):
    return Netlist(p.wrapper, p.subckt, list(p.pins), {k: f"xp.{v}" for k, v in p.probes.items()}, p.mode)


def kit_spice_include(name):
    """The kit's schematic subckt `name` alone, renamed kit_sch_<name>, in a build include:
    the extracted kit cell of the same name can then sit in the same deck."""
    import re
    text = kit.stdcell_spice().read_text()
    m = re.search(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends", text, re.M | re.S | re.I)
    if not m:
        raise ValueError(f"{name} not in {kit.stdcell_spice()}")
    body = re.sub(rf"^(\.subckt\s+){re.escape(name)}", rf"\1kit_sch_{name}", m.group(0), flags=re.I)
    return write_include([body + "\n"], OUT / "kit" / f"kit_sch_{name}.inc")


def kit_schematic_netlist(name):
    return Netlist(str(kit_spice_include(name)), f"kit_sch_{name}", kit_pins(name), {}, "schematic")


@dataclass
class Item:
    key: str              # unique name of this bench item, e.g. olk_dom_and2_k:RC
    cell: str             # lab cell or kit cell name
    net: Netlist
    params: dict          # lab params (load_fF, clk_slew_ps, setup_ps, input_noise_mV, ...)
    lab: str = ""         # '' for a kit static cell
    function: str = ""    # the static cell's function (kit cells)
    extra_windows: dict = field(default_factory=dict)   # name -> hold window ns (e.g. twin period/2)
    cell_obj: object = None   # a sized netlist.Cell to use instead of the lab's (sizing sweeps)


@dataclass
class Result:
    key: str
    cell: str
    kind: str
    corner: str
    temp: float
    failures: list = field(default_factory=list)
    eval_ps: float = math.nan
    eval_vector: str = ""
    pre_ps: float = math.nan
    fall_ps: float = math.nan          # kit cells: worst output fall
    data_ps: float = math.nan          # worst data pin 50 % -> X 50 %, CLK already high
    data_arc: str = ""                 # that arc: late pin (the others' levels)
    e_data_fJ: float = math.nan        # cell VDD energy of that data-arc cycle
    cin_fF: float = math.nan           # worst data pin's rising-edge charge / VDD in its arc
    cin_pin: str = ""
    clk_fF: float = math.nan           # the clock pin's, over its rising edge
    e_low_fJ: float = math.nan
    e_sw_fJ: float = math.nan
    leak_nW: float = math.nan
    vm_mV: float = math.nan
    hold_window_ns: float = math.nan
    hold_margin_mV: float = math.nan
    hold_cross_ns: float = math.nan    # dyn reached VM this long after CLK rose (nan: never in the run)
    extra_margin_mV: dict = field(default_factory=dict)
    setup_ps_rise: float = math.nan    # measured input-to-clock arrival, rising input
    setup_ps_fall: float = math.nan
    setup_eval_ok: bool = False
    setup_margin_mV: float = math.nan  # min dyn (late falling input) - VM
    footless: bool = False             # setup_ps_rise is then the input's lag AFTER CLKD rises
    sim_s: float = 0.0

    @property
    def ok(self):
        return not self.failures


def lab_item(lb, name, net, extra_windows=None):
    lb = load_lab(lb) if not hasattr(lb, "cells") else lb
    lc = lb.cell(name)
    return Item(f"{name}:{net.kind}", name, net, dict(lc.params), lb.name,
                extra_windows=dict(extra_windows or {}))


def kit_item(name, net, like):
    """A kit static cell on the bench of lab cell params `like` (same load and slews)."""
    p = dict(like.params)
    fn = p.get("static_function", p["function"])
    return Item(f"{name}:{net.kind}", name, net, p, "", function=fn)


# ------------------------------------------------------------------ deck pieces
class _Sink:
    """Stands in for the Deck while the builder writes a section of the other deck."""
    def __getattr__(self, name):
        return lambda *a, **k: self


class _Builder:
    """Writes one of a session's two decks: part 'edges' (delay, energy, setup, pin charge,
    leakage: fine time steps) or 'hold' (the long hold decays: coarse steps), or 'all'.
    Code between section('edges') and section('hold') lands in its deck only."""
    def __init__(self, deck, vdd, part="all"):
        self.deck, self.vdd, self.part = deck, vdd, part
        self._stop, self.live = 0.0, True

    def section(self, name=None):
        self.live = name is None or self.part in ("all", name)

    @property
    def d(self):
        return self.deck if self.live else _Sink()

    @property
    def stop(self):
        return self._stop

    @stop.setter
    def stop(self, t):
        if self.live:
            self._stop = t

    def drive(self, tag, node, points, slew, sense=False):
        """node follows points [(t, level01)] with edges of ramp(slew), through a kit inv_1.
        sense: a 0 V source vsn_<tag> between driver and pin, so i(vsn_<tag>) is the charge
        the pin takes (its input capacitance in that arc, Miller included)."""
        src, pts, lv = f"{node}_s", [(0.0, 1.0 - points[0][1])], points[0][1]
        for t, v in points:
            if v != lv:
                pts += [(t, (1 - lv)), (t + ramp(slew), (1 - v))]
                lv = v
        self.d.pwl(f"s_{tag}", src, [(t, v * self.vdd) for t, v in pts])
        out = f"{node}_dv" if sense else node
        self.d.line(f"Xdrv_{tag} {out} {src} vdd vss {DRV}")
        if sense:
            self.d.line(f"Vsn_{tag} {out} {node} 0")
        self.stop = max(self.stop, pts[-1][0])

    def m(self, text):
        self.d.measure("tran " + text)


def _inst_pins(net, inst, vdd_node="vdd"):
    out = []
    for p in net.pins:
        if p == "VDD":
            out.append(vdd_node)
        elif p == "VSS":
            out.append("vss")
        else:
            out.append(f"{inst}_{p.lower()}")
    return " ".join(out)


def _minimal_true(outs, base, o):
    vecs = [dict(zip(base, b)) for b in itertools.product((0, 1), repeat=len(base))]
    true = [v for v in vecs if evaluate(outs, v)[o]]
    return [v for v in true if not any(w != v and all(w[k] <= v[k] for k in base) for w in true)]


def _vm_lines(b, cell, i):
    """Self-biased copy of the output inverter (devices gated by dyn) on node vm<i>."""
    node = f"vm{i}"
    for dv in cell.devices:
        if dv.g == "dyn" and dv.d not in ("dyn",):
            x = dataclasses.replace(dv, name=f"VM{i}_{dv.name}", d=node, g=node,
                                    s=dv.s.lower(), b=dv.b.lower())
            b.d.line(_device_card(x))
    return node


def _domino(b, it, i):
    lb = load_lab(it.lab)
    cell = it.cell_obj or load_cell(lb, it.cell)
    outs = parse_function(it.params["function"], cell.pins)
    pins = classify(cell, outs)
    o = pins.outputs[0]
    vdd, half = b.vdd, b.vdd / 2
    p = it.params
    load, cs, si = p["load_fF"] * 1e-15, p["clk_slew_ps"] * 1e-12, p.get("slew_ps", 96.6) * 1e-12
    setup = p["setup_ps"] * 1e-12
    ins = pins.base + list(pins.comp)
    zero = {q: 0 for q in pins.base}
    # footless (lab 2, clock CLKD): no foot, so inputs come from a footed stage: low while
    # CLKD is low, rising setup_ps AFTER CLKD rises and falling before it falls; the
    # evaluate delay is timed from the arriving input, as in the schematic bench
    footless = pins.clock == "CLKD"

    def level(pin, vec):
        base = pins.comp.get(pin, pin)
        return (1 - vec[base]) if pin in pins.comp else vec[base]

    vm = _vm_lines(b, cell, i)
    b.m(f"vm_{i} FIND v({vm}) AT={T0:.4g}")
    # ---- D
    b.section("edges")
    inst = f"xd{i}"
    b.d.line(f"Vdd_d{i} vdd_d{i} 0 {vdd}")
    b.d.line(f"{inst} {_inst_pins(it.net, inst, f'vdd_d{i}')} {it.net.subckt}")
    b.d.line(f"Cl_d{i} {inst}_{o.lower()} 0 {load:.4g}")
    mins = _minimal_true(outs, pins.base, o)
    # the data arcs: per minimal vector, each enabling input arriving last, CLK already high
    arcs = [(v, q) for v in mins for q in ins if level(q, v) and not level(q, zero)]
    seq = [zero, zero] + mins + [mins[0]] + [v for v, _ in arcs] + [zero]
    ksw = len(mins) + 2                         # mins[0] again: steady-state switching cycle
    late = {ksw + 1 + j: q for j, (_, q) in enumerate(arcs)}   # cycle -> late input
    clk = [(0.0, 0)]
    for k in range(len(seq)):
        t = T0 + k * T
        clk += [(t + T / 2, 1), (t + T, 0)]
    b.drive(f"d{i}_clk", f"{inst}_{pins.clock.lower()}", clk, cs, sense=True)
    t_end = T0 + len(seq) * T + 2e-9            # CLK held low (precharge) at the end
    for q in ins:
        pts = [(0.0, 0 if footless else level(q, zero))]
        for k, v in enumerate(seq):
            t = T0 + k * T
            if footless:
                if level(q, v):
                    up = t + T / 2 + (DATA_LAG if late.get(k) == q else setup)
                    pts += [(up, 1), (t + T - FOOTLESS_FALL_LEAD, 0)]
            elif late.get(k) == q:
                pts += [(t + T / 4, 0), (t + T / 2 + DATA_LAG, 1)]
            else:
                pts += [(t + T / 4, level(q, v))]
        b.drive(f"d{i}_{q}", f"{inst}_{q.lower()}", pts, si, sense=True)
    ck, x = f"v({inst}_{pins.clock.lower()})", f"v({inst}_{o.lower()})"
    for k, v in enumerate(seq):
        t = T0 + k * T
        b.m(f"pre{i}k{k} FIND {x} AT={t + T / 2 - 10e-12:.6g}")
        b.m(f"ev{i}k{k} FIND {x} AT={t + T - 10e-12:.6g}")
        if evaluate(outs, v)[o] and k in late:
            q, ta = late[k], t + T / 2 + DATA_LAG
            b.m(f"dd{i}k{k} TRIG v({inst}_{q.lower()}) VAL={half} RISE=1 TD={t + T / 2:.6g} "
                f"TARG {x} VAL={half} RISE=1 TD={t + T / 2:.6g}")
            b.m(f"qd{i}k{k} INTEG i(vsn_d{i}_{q}) FROM={ta:.6g} TO={ta + PIN_WIN:.6g}")
            b.m(f"ed{i}k{k} INTEG i(vdd_d{i}) FROM={t:.6g} TO={t + T:.6g}")
        elif evaluate(outs, v)[o]:
            up = [q for q in ins if level(q, v)]
            trig = f"v({inst}_{up[0].lower()})" if footless and up else ck
            b.m(f"de{i}k{k} TRIG {trig} VAL={half} RISE=1 TD={t + T / 4:.6g} TARG {x} VAL={half} RISE=1 TD={t + T / 4:.6g}")
            b.m(f"dp{i}k{k} TRIG {ck} VAL={half} FALL=1 TD={t + T * 0.9:.6g} TARG {x} VAL={half} FALL=1 TD={t + T * 0.9:.6g}")
    b.m(f"elo{i} INTEG i(vdd_d{i}) FROM={T0 + T:.6g} TO={T0 + 2 * T:.6g}")
    b.m(f"esw{i} INTEG i(vdd_d{i}) FROM={T0 + ksw * T:.6g} TO={T0 + (ksw + 1) * T:.6g}")
    tc = T0 + ksw * T + T / 2
    b.m(f"qc{i} INTEG i(vsn_d{i}_clk) FROM={tc:.6g} TO={tc + PIN_WIN:.6g}")
    _leakage(b, it.net, i, {pins.clock: 0} | {q: level(q, zero) for q in ins})
    b.stop = max(b.stop, t_end)
    # ---- S (setup): the inputs' driver edges sit setup before the clock driver's edge
    inst = f"xs{i}"
    b.d.line(f"{inst} {_inst_pins(it.net, inst)} {it.net.subckt}")
    b.d.line(f"Cl_s{i} {inst}_{o.lower()} 0 {load:.4g}")
    vec = max(mins, key=lambda v: sum(v.values()))        # deepest stack among minimal vectors
    e1, e2 = T0 + T + T / 2, T0 + 2 * T + T / 2           # clock rise times of cycles 1 and 2
    b.drive(f"s{i}_clk", f"{inst}_{pins.clock.lower()}",
            [(0.0, 0), (T0 + T / 2, 1), (T0 + T, 0), (e1, 1), (e1 + T / 2, 0), (e2, 1), (e2 + T / 2, 0)], cs)
    for q in ins:
        a, z = level(q, vec), level(q, zero)
        # driver input ramps are shifted so the pin edges' 50 % points line up with clk's
        sh = (ramp(cs) - ramp(si)) / 2
        pts = ([(0.0, z), (e1 + setup + sh, a), (e1 + T / 2 - FOOTLESS_FALL_LEAD, z)] if footless
               else [(0.0, z), (e1 - setup + sh, a), (e2 - setup + sh, z)])
        b.drive(f"s{i}_{q}", f"{inst}_{q.lower()}", pts, si)
    ck, x = f"v({inst}_{pins.clock.lower()})", f"v({inst}_{o.lower()})"
    dyn = f"v({it.net.node(inst, 'dyn')})"
    q0 = next(q for q in ins if level(q, vec) != level(q, zero))
    qn = f"v({inst}_{q0.lower()})"
    rf = "RISE" if level(q0, vec) else "FALL"
    ff = "FALL" if level(q0, vec) else "RISE"
    if footless:   # measured lag of the input after CLKD (the stated setup_ps)
        b.m(f"sur{i} TRIG {ck} VAL={half} RISE=1 TD={e1 - 0.5e-9:.6g} TARG {qn} VAL={half} {rf}=1 TD={e1 - 0.5e-9:.6g}")
    else:
        b.m(f"sur{i} TRIG {qn} VAL={half} {rf}=1 TD={e1 - 0.5e-9:.6g} TARG {ck} VAL={half} RISE=1 TD={e1 - 0.5e-9:.6g}")
        b.m(f"suf{i} TRIG {qn} VAL={half} {ff}=1 TD={e2 - 0.5e-9:.6g} TARG {ck} VAL={half} RISE=1 TD={e2 - 0.5e-9:.6g}")
    b.m(f"sx1{i} FIND {x} AT={e1 + T / 2 - 10e-12:.6g}")
    b.m(f"sx2{i} FIND {x} AT={e2 + T / 2 - 10e-12:.6g}")
    b.m(f"sdm{i} MIN {dyn} FROM={e2 - 0.2e-9:.6g} TO={e2 + T / 2 - 10e-12:.6g}")
    b.stop = max(b.stop, e2 + T / 2 + 0.3e-9)
    # ---- H (hold)
    b.section("hold")
    inst = f"xh{i}"
    b.d.line(f"{inst} {_inst_pins(it.net, inst)} {it.net.subckt}")
    b.d.line(f"Cl_h{i} {inst}_{o.lower()} 0 {load:.4g}")
    th = T0
    b.drive(f"h{i}_clk", f"{inst}_{pins.clock.lower()}", [(0.0, 0), (th, 1)], cs)
    noise = p["input_noise_mV"] * 1e-3
    for q in ins:
        # 'noise' on an input is a DC offset from its low level
        lv = level(q, zero)
        b.d.dc_source(f"h{i}_{q}", f"{inst}_{q.lower()}", noise if lv == 0 else vdd - noise)
    dyn = f"v({it.net.node(inst, 'dyn')})"
    win = p["low_clock_period_ns"] / 2 * 1e-9
    wins = {"own": win} | {k: w * 1e-9 for k, w in it.extra_windows.items()}
    for k, w in wins.items():
        b.m(f"hd{i}k{k} FIND {dyn} AT={th + w:.6g}")
        b.stop = max(b.stop, th + w * 1.02)
    b.m(f"hc{i} WHEN {dyn}=v({vm}) FALL=1")
    b.m(f"hck{i} WHEN v({inst}_{pins.clock.lower()})={half} RISE=1")
    return dict(kind="domino", outs=outs, o=o, seq=seq, wins=wins, vec=vec, footless=footless,
                late=late)


def _leakage(b, net, i, levels):
    """Leakage: a copy of the cell with every input pin on a DC source (levels: pin -> 0/1),
    so it sits in its steady state from the operating point on; its supply current is read
    as a mean over the first cycle. (Sampling the switching copy once, as before, read the
    tail of the last precharge through the long hold run's coarse time steps: 174 nW on
    or4_k at 27 C, less than at 125 C.)"""
    inst = f"xl{i}"
    b.d.line(f"Vdd_l{i} vdd_l{i} 0 {b.vdd}")
    b.d.line(f"{inst} {_inst_pins(net, inst, f'vdd_l{i}')} {net.subckt}")
    for q, v in levels.items():
        b.d.dc_source(f"l{i}_{q}", f"{inst}_{q.lower()}", v * b.vdd)
    b.m(f"lk{i} AVG i(vdd_l{i}) FROM={T0:.6g} TO={T0 + T:.6g}")


def _static(b, it, i):
    b.section("edges")
    net = it.net
    out = net.pins[0]
    ins = [q for q in net.pins[1:] if q not in ("VDD", "VSS")]
    expr = next(iter(parse_function(it.function).values()))
    arcs = static_arcs(ins, expr)
    p = it.params
    vdd, half = b.vdd, b.vdd / 2
    si = p.get("slew_ps", 96.6) * 1e-12
    inst = f"xk{i}"
    b.d.line(f"Vdd_k{i} vdd_k{i} 0 {vdd}")
    b.d.line(f"{inst} {_inst_pins(net, inst, f'vdd_k{i}')} {net.subckt}")
    b.d.line(f"Cl_k{i} {inst}_{out.lower()} 0 {p['load_fF'] * 1e-15:.4g}")
    # per arc one 2 ns segment: set the others, p rises at +0.5 ns, falls at +1.5 ns
    n = len(arcs)
    for q in ins:
        pts = [(0.0, 0)]
        for k, (ap, rest, _) in enumerate(arcs + [arcs[0]]):   # arc 0 again: toggle energy
            t = T0 + k * T
            pts += [(t, 0), (t + T / 4, 1), (t + 3 * T / 4, 0)] if q == ap else [(t, rest[q])]
        b.drive(f"k{i}_{q}", f"{inst}_{q.lower()}", pts, si, sense=True)
    ol = f"v({inst}_{out.lower()})"
    for k, (ap, _, pos) in enumerate(arcs):
        t = T0 + k * T
        e1, e2 = ("RISE", "FALL") if pos else ("FALL", "RISE")
        pn = f"v({inst}_{ap.lower()})"
        b.m(f"ka{i}k{k} TRIG {pn} VAL={half} RISE=1 TD={t:.6g} TARG {ol} VAL={half} {e1}=1 TD={t:.6g}")
        b.m(f"kb{i}k{k} TRIG {pn} VAL={half} FALL=1 TD={t + T / 2:.6g} TARG {ol} VAL={half} {e2}=1 TD={t + T / 2:.6g}")
        b.m(f"kq{i}k{k} INTEG i(vsn_k{i}_{ap}) FROM={t + T / 4:.6g} TO={t + T / 4 + PIN_WIN:.6g}")
    t = T0 + n * T
    b.m(f"esw{i} INTEG i(vdd_k{i}) FROM={t:.6g} TO={t + T:.6g}")
    _leakage(b, net, i, {q: 0 for q in ins})
    b.stop = max(b.stop, t + 2 * T)
    return dict(kind="static", arcs=arcs)


MAXSTEP_DIV = 1000
MAXSTEP_MIN = 10e-12
PARTS = ("edges", "hold")
DATA_LAG = 0.3e-9     # a late data input's driver edge this long after the clock's (CLK high)
PIN_WIN = 0.6e-9      # a pin's charge is integrated this long from its driver's input edge


def _deck(items, corner, temp, vdd, part="all"):
    # kpex names its subckt after the cell: two netlists of one cell (e.g. a damaged copy)
    # cannot share a deck, the later definition would silently replace the earlier one
    seen = {}
    for it in items:
        for m in re.finditer(r"^\.subckt\s+(\S+)", Path(it.net.include).read_text() + "\n".join(
                Path(x).read_text() for x in re.findall(r"^\.include\s+(\S+)", Path(it.net.include).read_text(), re.M)),
                re.M | re.I):
            if seen.setdefault(m.group(1).lower(), it.net.include) != it.net.include:
                raise ValueError(f"subckt {m.group(1)} defined by two netlists in one session")
    d = Deck(corner, temp, vdd, title=f"olkeep extracted bench {corner} {temp}C")
    d.include(kit_spice_include(DRV_CELL))
    for inc in dict.fromkeys(it.net.include for it in items):
        d.include(inc)
    b = _Builder(d, vdd, part)
    plans = []
    for i, it in enumerate(items):
        b.section(None)
        plans.append((_domino if it.lab else _static)(b, it, i))
    # hold decays: stop/1000 is within 0.9 mV of stop/8000 on every hold voltage of the lab 1
    # ss/125 C session (reports/bench-timestep.md); edges: a cap of stop/1000 (10 ns beside
    # a 10 us hold) moved delays by up to 12 ps, so they sit in their own deck at MAXSTEP_MIN
    cap = MAXSTEP_MIN if part == "edges" else max(MAXSTEP_MIN, b.stop / MAXSTEP_DIV)
    d.set_tran(1e-12, b.stop, maxstep=cap)
    return d, plans


def _v(m, k):
    return m.get(k.lower())


def _parse(items, plans, m, corner, temp, vdd, secs):
    out = []
    for i, (it, pl) in enumerate(zip(items, plans)):
        r = Result(it.key, it.cell, it.net.kind, corner, temp, sim_s=secs)
        lk = _v(m, f"lk{i}")
        r.leak_nW = abs(lk) * vdd * 1e9 if lk is not None else math.nan
        e = _v(m, f"esw{i}")
        r.e_sw_fJ = -e * vdd * 1e15 if e is not None else math.nan
        if pl["kind"] == "static":
            rise = fall = 0.0
            for k, (_, _, pos) in enumerate(pl["arcs"]):
                a, bb = _v(m, f"ka{i}k{k}"), _v(m, f"kb{i}k{k}")
                if a is None or bb is None:
                    r.failures.append(f"arc {k}: no output edge")
                    continue
                rr, ff = (a, bb) if pos else (bb, a)
                rise, fall = max(rise, rr * 1e12), max(fall, ff * 1e12)
            r.eval_ps, r.fall_ps = rise, fall
            for k, (ap, _, _) in enumerate(pl["arcs"]):
                qk = _v(m, f"kq{i}k{k}")
                c = qk / vdd * 1e15 if qk is not None else math.nan
                if not c <= r.cin_fF:
                    r.cin_fF, r.cin_pin = c, ap
            out.append(r)
            continue
        outs, o = pl["outs"], pl["o"]
        vm = _v(m, f"vm_{i}")
        r.vm_mV = vm * 1e3 if vm is not None else math.nan
        for k, v in enumerate(pl["seq"]):
            exp = evaluate(outs, v)[o]
            pre, ev = _v(m, f"pre{i}k{k}"), _v(m, f"ev{i}k{k}")
            name = " ".join(f"{a}={b}" for a, b in v.items())
            if pre is None or pre > 0.1 * vdd:
                r.failures.append(f"D {name}: X not precharged low ({pre})")
            if ev is None or abs(ev - exp * vdd) > 0.1 * vdd:
                r.failures.append(f"D {name}: X={ev} after evaluate, expected {exp}")
            if exp and k not in pl["late"]:      # data-arc cycles: _parse_data
                de, dp = _v(m, f"de{i}k{k}"), _v(m, f"dp{i}k{k}")
                if de is None or dp is None:
                    r.failures.append(f"D {name}: no evaluate/precharge edge")
                    continue
                if not de * 1e12 <= r.eval_ps:
                    r.eval_ps, r.eval_vector = de * 1e12, name
                if not dp * 1e12 <= r.pre_ps:
                    r.pre_ps = dp * 1e12
        _parse_data(r, pl, m, i, vdd)
        e = _v(m, f"elo{i}")
        r.e_low_fJ = -e * vdd * 1e15 if e is not None else math.nan
        # setup
        r.footless = pl["footless"]
        sur, suf = _v(m, f"sur{i}"), _v(m, f"suf{i}")
        r.setup_ps_rise = sur * 1e12 if sur is not None else math.nan
        r.setup_ps_fall = suf * 1e12 if suf is not None else math.nan
        x1, x2, dmin = _v(m, f"sx1{i}"), _v(m, f"sx2{i}"), _v(m, f"sdm{i}")
        r.setup_eval_ok = x1 is not None and x1 > 0.9 * vdd
        if not r.setup_eval_ok:
            r.failures.append(f"S: input {it.params['setup_ps']} ps before the edge did not evaluate (X={x1})")
        if x2 is None or x2 > 0.1 * vdd:
            r.failures.append(f"S: late-falling input falsely discharged (X={x2})")
        if dmin is not None and vm is not None:
            r.setup_margin_mV = (dmin - vm) * 1e3
        # hold
        tck = _v(m, f"hck{i}") or T0
        hc = _v(m, f"hc{i}")
        r.hold_cross_ns = (hc - tck) * 1e9 if hc is not None else math.nan
        for k, w in pl["wins"].items():
            dv = _v(m, f"hd{i}k{k}")
            mv = (dv - vm) * 1e3 if (dv is not None and vm is not None) else math.nan
            if k == "own":
                r.hold_window_ns, r.hold_margin_mV = w * 1e9, mv
            else:
                r.extra_margin_mV[k] = mv
        out.append(r)
    return out


def _parse_data(r, pl, m, i, vdd):
    """The data arcs (worst delay, its cycle's energy) and the pins' rising-edge capacitance."""
    for k, q in pl["late"].items():
        v = pl["seq"][k]
        dd, qd, ed = _v(m, f"dd{i}k{k}"), _v(m, f"qd{i}k{k}"), _v(m, f"ed{i}k{k}")
        others = " ".join(f"{a}={b}" for a, b in v.items() if a != q)
        if dd is None:
            r.failures.append(f"D data arc {q} ({others}): no X edge")
            continue
        if not dd * 1e12 <= r.data_ps:
            r.data_ps, r.data_arc = dd * 1e12, f"{q} ({others})" if others else q
            r.e_data_fJ = -ed * vdd * 1e15 if ed is not None else math.nan
        c = qd / vdd * 1e15 if qd is not None else math.nan
        if not c <= r.cin_fF:
            r.cin_fF, r.cin_pin = c, q
    qc = _v(m, f"qc{i}")
    r.clk_fF = qc / vdd * 1e15 if qc is not None else math.nan


def run_session(items, corner, temp, vdd=1.2, tag=None):
    """One session holding every bench of `items` at one corner: two ngspice decks, 'edges'
    (delays, energy, setup, pin charge at a MAXSTEP_MIN cap) and 'hold' (the long decays at
    stop/MAXSTEP_DIV), their measures merged. Measures are cached beside the decks, keyed by
    both decks and every file they include, under a lock, so parallel test workers asking
    for the same session simulate it once."""
    import fcntl
    import json
    tag = tag or f"{corner}_{temp}"
    decks = {part: _deck(items, corner, temp, vdd, part) for part in PARTS}
    plans = decks["edges"][1]
    key = _session_key([d for d, _ in decks.values()])
    OUT.mkdir(parents=True, exist_ok=True)
    cache = OUT / f"{tag}.json"
    with open(OUT / f"{tag}.lock", "w") as lk:
        fcntl.flock(lk, fcntl.LOCK_EX)
        if cache.exists():
            old = json.loads(cache.read_text())
            if old.get("key") == key:
                return _parse(items, plans, old["measures"], corner, temp, vdd, old["seconds"])
        measures, secs = {}, 0.0
        for part, (d, _) in decks.items():
            res = d.run(OUT / f"{tag}_{part}.sp", timeout=3600)
            # a session that aborts (e.g. no operating point) still prints stray "x = n" lines:
            # it counts as failed, is not cached, and the caller re-runs its items one by one
            if not res.ok or not res.measures:
                raise RuntimeError(f"bench session {tag} ({part}) failed:\n{res.stdout[-3000:]}")
            measures.update(res.measures)
            secs += res.seconds
        cache.write_text(json.dumps({"key": key, "measures": measures, "seconds": secs}))
    return _parse(items, plans, measures, corner, temp, vdd, secs)


def _session_key(decks):
    import hashlib
    h = hashlib.sha256()
    for d in decks:
        h.update(d.text().encode())
        for inc in d.includes:
            h.update(Path(inc).read_bytes())
            for sub in re.findall(r"^\.include\s+(\S+)", Path(inc).read_text(), re.M):
                h.update(Path(sub).read_bytes())
    return h.hexdigest()[:20]


def run_corner(items, corner, temp, jobs=2, tag=None):
    """The items of one corner split over `jobs` sessions run side by side (jobs=1: one session)."""
    jobs = max(1, min(jobs, len(items)))
    chunks = [items[k::jobs] for k in range(jobs)]
    tag = tag or f"{corner}_{temp}"
    with ThreadPoolExecutor(jobs) as ex:
        parts = ex.map(lambda a: run_session(a[1], corner, temp, tag=f"{tag}_{a[0]}"), enumerate(chunks))
    out = {r.key: r for part in parts for r in part}
    return [out[it.key] for it in items]


# ------------------------------------------------------------------ lab items
def lab_items(lab="lab1", pex=True, schematic=False, kit_cells=True, jobs=None):
    """Bench items of a lab: extracted cells (pex), schematic cells, and the kit neighbours
    named in the labs' static column that the mission compares against (and2_1, or4_1)."""
    from .. import pex as pexmod
    lb = load_lab(lab)
    items = []
    twins = {c.name: c.name[:-3] + "_k" for c in lb.cells if c.name.endswith("_nk")}
    per = {c.name: c.params["low_clock_period_ns"] for c in lb.cells}

    def extra(name):
        k = twins.get(name)
        return {"keeper_period": per[k] / 2} if k in per else {}

    if pex:
        px = pexmod.extract_lab(lab, jobs)
        for c in lb.cells:
            items.append(lab_item(lb, c.name, pex_netlist(px[c.name]), extra(c.name)))
    if schematic:
        for c in lb.cells:
            items.append(lab_item(lb, c.name, schematic_netlist(load_cell(lb, c.name)), extra(c.name)))
    if kit_cells:
        from .versus import KIT_FUNCTION, counterpart
        like = lb.cells[0]              # the lab's load and slews (every cell of a lab shares them)
        for kc in dict.fromkeys(counterpart(c.name) for c in lb.cells):
            nets = ([pex_netlist(pexmod.extract_kit_cell(kc))] if pex else []) + \
                   ([kit_schematic_netlist(kc)] if schematic else [])
            for net in nets:
                it = kit_item(kc, net, like)
                it.function = KIT_FUNCTION[kc]
                items.append(it)
    return items


ROOT = Path(__file__).resolve().parents[2]
TEMPS = (-40, 27, 125, 150)


# ------------------------------------------------------------------ grading
# Where each grader row is measured. CI runs typical 27 C and slow 125 C only (MISSION.md);
# setup_ff_m40 and run_150c run in `make all` (python -m olkeep all) and `make sweep`.
GRADE_CORNERS = {"delay": ("mos_tt", 27), "clock_energy": ("mos_tt", 27),
                 "hold_ss_125": ("mos_ss", 125), "setup_ff_m40": ("mos_ff", -40),
                 "run_150c": ("mos_tt", 150)}
CI_CORNERS = {("mos_tt", 27), ("mos_ss", 125)}
OUTSIDE_CI = "not run: corner outside CI, run by make all"
SETUP_SLACK_PS = 5     # the S bench's measured arrival may exceed the stated setup by this much


def setup_verdict(r, setup_ps):
    """(pass, reason) of the setup invariant on one Result at its corner: inputs arriving
    the stated setup before the evaluate edge (measured at the pins, within SETUP_SLACK_PS)
    still evaluate, and a late-falling input does not discharge dyn below VM."""
    s_fail = [f for f in r.failures if f.startswith("S:")]
    # footed: inputs arrive before CLK; footless: they may lag CLKD by at most setup_ps, and
    # the bench must not have given them more time than stated either way
    late = r.setup_ps_rise if r.footless else max(r.setup_ps_rise, r.setup_ps_fall)
    if s_fail:
        return False, "; ".join(s_fail)
    if not r.setup_eval_ok:
        return False, "did not evaluate"
    if not late <= setup_ps + SETUP_SLACK_PS:      # nan fails
        return False, f"the bench gave {late:.0f} ps, more than the stated {setup_ps} ps"
    if not r.setup_margin_mV > 0:
        return False, f"late-falling input took dyn {r.setup_margin_mV:.0f} mV below VM"
    return True, ""


def _grade_rows(r, lc, corner, temp):
    """{check: row dict} from one Result, for the checks measured at (corner, temp)."""
    p = lc.params
    where = f"{corner} {temp:g} C"
    fails = "; ".join(r.failures[:3])
    out = {}
    for check, ct in GRADE_CORNERS.items():
        if ct != (corner, temp):
            continue
        if check == "delay":
            out[check] = dict(value=round(r.eval_ps, 2), unit="ps", pass_=False if not r.ok else None,
                              detail=fails or f"{'input' if r.footless else 'CLK'}->X evaluate, worst vector {r.eval_vector}, {where}; "
                              f"precharge {r.pre_ps:.1f} ps; pass: at most the reference +10 %")
        elif check == "clock_energy":
            out[check] = dict(value=round(r.e_sw_fJ, 2), unit="fJ", pass_=False if not r.ok else None,
                              detail=fails or f"cell VDD energy per evaluating 2 ns cycle, load included, {where}; "
                              f"output staying low {r.e_low_fJ:.2f} fJ, leakage {r.leak_nW:.2f} nW; "
                              "pass: at most the reference +10 %")
        elif check == "hold_ss_125":
            if math.isnan(r.hold_margin_mV):
                out[check] = {"error": "not run: dyn or VM not measured on the extracted netlist"}
                continue
            ok = r.hold_margin_mV > 0
            cross = "never in the window" if math.isnan(r.hold_cross_ns) else f"after {r.hold_cross_ns:.0f} ns"
            out[check] = dict(value=round(r.hold_margin_mV, 1), unit="mV", pass_=ok,
                              detail=f"dyn - VM ({r.vm_mV:.0f} mV, measured) {r.hold_window_ns:.0f} ns after CLK "
                              f"rose (half the stated {p['low_clock_period_ns']} ns period), inputs at "
                              f"{p['input_noise_mV']} mV, {where}; dyn reaches VM {cross}; pass: margin > 0")
        elif check == "setup_ff_m40":
            ok, why = setup_verdict(r, p["setup_ps"])
            out[check] = dict(value=None if math.isnan(r.setup_margin_mV) else round(r.setup_margin_mV, 1),
                              unit="mV", pass_=ok,
                              detail=(why + " | " if why else "") + (
                                  f"inputs rise {r.setup_ps_rise:.0f} ps after CLKD (footless), "
                                  if r.footless else f"inputs {r.setup_ps_rise:.0f}/"
                                  f"{r.setup_ps_fall:.0f} ps (rise/fall) before CLK, ") + f"stated {p['setup_ps']} ps, "
                              f"{where}; value: min dyn - VM with a late-falling input; pass: evaluates, "
                              "no false discharge")
        elif check == "run_150c":
            out[check] = dict(value=round(r.eval_ps, 2), unit="ps", pass_=r.ok,
                              detail=fails or f"reported, {where}: evaluate {r.eval_ps:.1f} ps, precharge "
                              f"{r.pre_ps:.1f} ps, E sw {r.e_sw_fJ:.1f} fJ, leakage {r.leak_nW:.1f} nW, hold "
                              f"margin {r.hold_margin_mV:.0f} mV, setup margin {r.setup_margin_mV:.0f} mV; "
                              "pass: evaluates, precharges and meets setup logic at 150 C")
    for v in out.values():
        if "pass_" in v:
            v["pass"] = v.pop("pass_")
    return out


def _corner_robust(items, corner, temp, jobs, tag):
    """{key: Result or error string}: the items split over `jobs` sessions as run_corner does;
    a session that fails is split in halves until the failing item stands alone, so one
    broken netlist (a damaged copy with no operating point) costs the others a few extra
    sessions, not one session each."""
    def robust(chunk, t):
        try:
            return {r.key: r for r in run_session(chunk, corner, temp, tag=t)}
        except Exception as e:
            if len(chunk) == 1:
                return {chunk[0].key: f"not run: ngspice failed at {corner} {temp:g} C "
                                      f"({str(e).splitlines()[0][:120] if str(e) else type(e).__name__})"}
        h = len(chunk) // 2
        return robust(chunk[:h], t + "a") | robust(chunk[h:], t + "b")

    jobs = max(1, min(jobs, len(items)))
    with ThreadPoolExecutor(jobs) as ex:
        parts = list(ex.map(lambda k: robust(items[k::jobs], f"{tag}_{k}"), range(jobs)))
    return {k: v for part in parts for k, v in part.items()}


def grade_batch(lab, entries, corners="full", jobs=2):
    """Grader rows for many cells at once: {tag: {check: row}}.

    entries: (lab_cell, gds, cell, tag, checks): the lab cell (schematic, parameters), the
    GDS and its top cell name (unique per entry: extracted subckts are named after it, so
    every entry of a corner shares that corner's sessions), a unique tag, and the checks
    wanted. One extraction per entry (parallel), then per corner one run_corner for every
    entry that needs it. corners: "full" or "ci" (CI_CORNERS only; the other rows say so).
    """
    from .. import pex as pexmod
    lb = load_lab(lab) if not hasattr(lab, "cells") else lab
    groups = _same_layout(entries, pexmod.layout_key)
    res = _grade_unique(lb, [g[0] for g in groups], corners, jobs, pexmod)
    for rep, *members in groups:
        got = res[rep[3]]
        for lc, gds, cell, tag, checks in members:
            res[tag] = {c: got[c] for c in checks}
    return res


def _same_layout(entries, key):
    """Entries grouped by (lab cell, drawn geometry): [[representative, *others]]. The
    representative carries every check the group asks for; a student's copy that draws
    exactly the reference's shapes is extracted and simulated once."""
    groups = {}
    for e in entries:
        try:
            k = (e[0].name, key(e[1], e[2]))
        except Exception:
            k = ("unique", e[3])       # unreadable: its own extraction reports why
        groups.setdefault(k, []).append(e)
    out = []
    for g in groups.values():
        union = tuple(dict.fromkeys(c for e in g for c in e[4]))
        out.append([g[0][:4] + (union,)] + g)
    return out


def _grade_unique(lb, entries, corners, jobs, pexmod):
    """grade_batch on entries that all draw different layouts; prints each stage's wall time."""
    res = {e[3]: {} for e in entries}
    allowed = set(GRADE_CORNERS.values()) if corners == "full" else CI_CORNERS
    for lc, gds, cell, tag, checks in entries:
        for c in checks:
            if GRADE_CORNERS[c] not in allowed:
                res[tag][c] = {"error": OUTSIDE_CI}
    todo = [e for e in entries if any(c not in res[e[3]] for c in e[4])]
    wall = [("start", time.time())]
    pexes = _extract_all(lb, todo, res, jobs, pexmod)
    wall.append(("extraction", time.time()))
    items, flops = _bench_items(lb, todo, res, pexes)
    _flop_rows(flops, res, allowed, jobs)
    wall.append(("flop benches", time.time()))
    for corner, temp in sorted(allowed, key=lambda ct: (ct[1], ct[0])):
        _corner_rows(lb, items, todo, res, corner, temp, jobs)
        wall.append((f"{corner} {temp:g} C", time.time()))
    for e in entries:
        for c in e[4]:
            res[e[3]].setdefault(c, {"error": "not run: the bench produced no result"})
    print(f"[stage] benches ({len(todo)} layouts): " + ", ".join(
        f"{n} {t - t0:.1f} s" for (_, t0), (n, t) in zip(wall, wall[1:])))
    return res


def _extract_all(lb, todo, res, jobs, pexmod):
    """{tag: Pex}; an entry whose extraction fails gets that reason on each of its checks."""
    pexes = {}
    # threads: each extraction is a kpex subprocess (no fork of the grader's threaded process)
    with ThreadPoolExecutor(max(1, min(jobs, len(todo) or 1))) as ex:
        futs = {e[3]: ex.submit(pexmod.extract_lab_cell, lb.name, e[0].name, gds=str(e[1]), tag=e[3],
                                layout_cell=e[2]) for e in todo}
        for e in todo:
            try:
                pexes[e[3]] = futs[e[3]].result()
            except Exception as err:
                msg = str(err).strip().splitlines()[-1][:200] if str(err).strip() else type(err).__name__
                for c in e[4]:
                    res[e[3]].setdefault(c, {"error": f"not run: extraction failed ({msg})"})
    return pexes


def _bench_items(lb, todo, res, pexes):
    """({tag: domino bench item}, [(flop dut, lab cell, tag, checks)])."""
    items, flops = {}, []
    for lc, gds, cell, tag, checks in todo:
        px = pexes.get(tag)
        if px is None:
            continue
        if lc.params.get("kind") in ("ff", "latch"):
            flops.append((flop_grade.pex_dut(lc, px, cell), lc, tag, checks))
            continue
        if "dyn" not in px.probes:
            for c in checks:
                res[tag].setdefault(c, {"error": "not run: the dynamic node was not found in the "
                                                 "extracted netlist (kpex LVS cross-reference)"})
            continue
        it = lab_item(lb, lc.name, pex_netlist(px))
        it.key = tag
        items[tag] = it
    return items, flops


def _flop_rows(flops, res, allowed, jobs):
    """Clocked storage cells: their own bench, one (corner, cell) per thread."""
    jobs_f = [(d, lc, tag, [c for c in checks if c not in res[tag]], ct)
              for d, lc, tag, checks in flops for ct in sorted(allowed, key=lambda ct: (ct[1], ct[0]))]
    with ThreadPoolExecutor(max(1, jobs)) as ex:
        for (d, lc, tag, checks, ct), rows in zip(jobs_f, ex.map(
                lambda j: flop_grade.rows_at(j[0], j[1], j[4][0], j[4][1], j[3]), jobs_f)):
            for c, row in rows.items():
                res[tag].setdefault(c, row)


def _corner_rows(lb, items, todo, res, corner, temp, jobs):
    """Domino rows of one corner: the items that still need it share that corner's sessions."""
    import hashlib
    checks_of = {e[3]: e[4] for e in todo}
    want = [it for tag, it in items.items()
            if any(GRADE_CORNERS[c] == (corner, temp) and c not in res[tag] for c in checks_of[tag])]
    if not want:
        return
    h = hashlib.sha256("\n".join(sorted(it.key for it in want)).encode()).hexdigest()[:8]
    got = _corner_robust(want, corner, temp, jobs, tag=f"grade_{corner}_{temp:g}_{h}")
    for it in want:
        r = got.get(it.key)
        rows = ({c: {"error": r} for c in GRADE_CORNERS if GRADE_CORNERS[c] == (corner, temp)}
                if isinstance(r, str) else _grade_rows(r, lb.cell(it.cell), corner, temp))
        for c, row in rows.items():
            if c in checks_of[it.key]:
                res[it.key].setdefault(c, row)


def grade_measures(lab, lab_cell, gds, cell, tag, corners="full", checks=None):
    """The grader's hook (olkeep.grade.extracted): rows of one cell; see grade_batch."""
    checks = tuple(checks or GRADE_CORNERS)
    return grade_batch(lab, [(lab_cell, gds, cell, tag, checks)], corners, jobs=1)[tag]


def _f(v, fmt="{:.0f}"):
    return "-" if v is None or (isinstance(v, float) and math.isnan(v)) else fmt.format(v)


def lab1_report(jobs=2):
    """reports/lab1.md: schematic vs extracted, kit and2_1/or4_1 on the same bench."""
    items = lab_items("lab1", pex=True, schematic=True, kit_cells=True, jobs=jobs)
    runs = {}
    for corner, temp in (("mos_tt", 27), ("mos_ss", 125), ("mos_ff", -40),
                         ("mos_tt", 150), ("mos_ss", 150), ("mos_ff", 150)):
        runs[(corner, temp)] = {r.key: r for r in run_corner(items, corner, temp, jobs, tag=f"lab1_{corner}_{temp}")}
    tt, ss, ff = runs[("mos_tt", 27)], runs[("mos_ss", 125)], runs[("mos_ff", -40)]
    tt1, ss1, ff1 = runs[("mos_tt", 150)], runs[("mos_ss", 150)], runs[("mos_ff", 150)]
    from .. import pex as pexmod
    L = ["# lab1 on the extracted bench", "",
         "Regenerate: `make lab1-report` (= `.venv/bin/python -m olkeep.bench.extracted --report lab1`).",
         "Extraction: klayout-pex 2.5D, `--pdk ihp-sg13g2`, RC unless kpex's check fails (then CC; column `pex`).",
         "Bench (olkeep/bench/extracted.py): inputs and clock through the kit's sg13g2_inv_1 from 96.6 ps (20-80) ramps, "
         "23.4 fF on X. Delay: CLK pin 50 % -> X 50 %, worst minimal evaluating vector; precharge CLK fall -> X fall. "
         "Energy per 2 ns cycle from the cell's VDD (load included): output staying low / switching; leakage of a copy held in precharge (kit cells: inputs low) by DC sources. "
         "Hold: CLK high, inputs at input_noise_mV DC, margin = dyn - VM of the output inverter (measured at the corner) "
         "at half the low-clock period. Setup: inputs reach 50 % setup_ps (measured at the pins) before CLK; evaluate must "
         "happen, and a late-falling input must not discharge dyn (margin = min dyn - VM). Kit cells: worst sensitised arc "
         "(rise / fall), energy of one input toggle cycle.", "",
         "| cell | netlist | pex | eval ps tt27 | pre ps | E low fJ | E sw fJ | leak nW | hold mV ss125 (window ns) | setup mV ff-40 (arrival ps) | eval ps tt150 | hold mV ss150 | setup mV ff150 | fails |",
         "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for it in items:
        r, h, s_ = tt[it.key], ss[it.key], ff[it.key]
        mode = it.net.kind
        fails = [f"{c[0]}{c[1]}: {f}" for c, rr in runs.items() for f in rr[it.key].failures][:2]
        ev = f"{r.eval_ps:.1f}" + (f" / {r.fall_ps:.1f}" if not it.lab else "")
        L.append(f"| {it.cell} | {'schematic' if mode == 'schematic' else 'extracted'} | "
                 f"{'-' if mode == 'schematic' else mode} | {ev} | {_f(r.pre_ps, '{:.1f}')} | "
                 f"{_f(r.e_low_fJ, '{:.2f}')} | {_f(r.e_sw_fJ, '{:.1f}')} | {_f(r.leak_nW, '{:.2f}')} | "
                 f"{_f(h.hold_margin_mV)} ({_f(h.hold_window_ns)}) | {_f(s_.setup_margin_mV)} "
                 f"({_f(s_.setup_ps_rise)}/{_f(s_.setup_ps_fall)}) | {_f(tt1[it.key].eval_ps, '{:.1f}')} | "
                 f"{_f(ss1[it.key].hold_margin_mV)} | {_f(ff1[it.key].setup_margin_mV)} | {'; '.join(fails) or ''} |")
    L += ["", "## Keeper lesson (ss 125 C)", "",
          "| no-keeper cell | margin at own period mV | dyn reaches VM after ns | margin at keeper twin's period mV |",
          "|---|---|---|---|"]
    for it in items:
        if it.lab and it.cell.endswith("_nk") and it.net.kind != "schematic":
            h = ss[it.key]
            L.append(f"| {it.cell} | {_f(h.hold_margin_mV)} | {_f(h.hold_cross_ns)} | {_f(h.extra_margin_mV.get('keeper_period'))} |")
    from . import versus
    vs = versus.compare(tt, [c.name for c in load_lab("lab1").cells])
    L += ["", "## Against the kit (extracted, tt 27 C)", "",
          "Each cell on the bench above beside its kit counterpart (AND2/AND3/BUF: sg13g2_and2_1, "
          "OR2/OR4/AO22: sg13g2_or4_1), equal load (23.4 fF) and slews. data->X: one data pin rises "
          f"{DATA_LAG * 1e12:.0f} ps after the clock's driver edge (CLK already high, the other inputs already at "
          "their enabling levels: the delay inside a domino chain), pin 50 % -> X 50 %, worst pin. CLK->X: "
          "as above (the first stage of a chain). Kit: its worst sensitised arc, rise or fall. "
          "Equal data-input capacitance is checked, not scaled: data pin fF = the charge the pin takes "
          f"from its driver over {PIN_WIN * 1e12:.0f} ps of its rising edge in that arc / VDD (Miller included), "
          "worst pin of each cell; a ratio counts only when ours is at most the kit's. Energy: cell VDD per "
          "2 ns cycle, load included (data-arc cycle, CLK-arc cycle; kit: one input toggle cycle). The clock "
          "pin's capacitance (its driver's energy is C V^2 per cycle) is beside it.", ""]
    L += versus.table(vs)
    L.append("")
    for v in vs:
        L += [versus.target_line(v, "data"), "", versus.target_line(v, "clk"), ""]
    path = ROOT / "reports" / "lab1.md"
    path.write_text("\n".join(L) + "\n")
    return path


def sweep_report(jobs=2):
    items = lab_items("lab1", pex=True, schematic=False, kit_cells=False, jobs=jobs)
    L = ["# lab1 extracted sweep", "", "Regenerate: `make sweep`. Per cell: eval ps / hold margin mV / setup margin mV "
         "(bench as in reports/lab1.md; hold window = half the stated low-clock period).", ""]
    cols = [(c, t) for c in kit.CORNERS for t in TEMPS]
    L.append("| cell | " + " | ".join(f"{c[4:]} {t}C" for c, t in cols) + " |")
    L.append("|---" * (len(cols) + 1) + "|")
    res = {}
    walls = []
    for c, t in cols:
        t0 = time.time()
        res[(c, t)] = {r.key: r for r in run_corner(items, c, t, jobs, tag=f"sweep_{c}_{t}")}
        walls.append(time.time() - t0)
    for it in items:
        row = []
        for col in cols:
            r = res[col][it.key]
            row.append(f"{_f(r.eval_ps)} / {_f(r.hold_margin_mV)} / {_f(r.setup_margin_mV)}" + ("" if r.ok else " FAIL"))
        L.append(f"| {it.cell} | " + " | ".join(row) + " |")
    # the setup invariant (MISSION.md: fast corner, -40 C), asserted here and by `make all`
    bad = []
    for it in items:
        ok, why = setup_verdict(res[("mos_ff", -40)][it.key], it.params["setup_ps"])
        if not ok:
            bad.append(f"{it.cell}: {why}")
    L += ["", f"Setup invariant at mos_ff -40 C (stated setup_ps, evaluates, no false discharge): "
          + ("**met by every cell**" if not bad else "**FAILED**: " + "; ".join(bad)),
          "", f"Wall time per corner: {min(walls):.0f}-{max(walls):.0f} s with {jobs} sessions, "
          f"{sum(walls):.0f} s for all {len(cols)} corners."]
    path = ROOT / "reports" / "sweep.md"
    path.write_text("\n".join(L) + "\n")
    if bad:
        raise SystemExit(f"setup invariant failed at mos_ff -40 C: {bad}")
    return path


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", default="mos_tt")
    ap.add_argument("--temp", type=float, default=27)
    ap.add_argument("--schematic", action="store_true")
    ap.add_argument("-j", "--jobs", type=int, default=2)
    ap.add_argument("--report", choices=("lab1", "sweep"))
    ap.add_argument("--lab", default="lab1")
    a = ap.parse_args(argv)
    if a.report == "lab1":
        print(lab1_report(a.jobs))
        return
    if a.report == "sweep":
        print(sweep_report(a.jobs))
        return
    items = lab_items(a.lab, schematic=a.schematic)
    t = time.time()
    rs = run_corner(items, a.corner, a.temp, a.jobs)
    wall = time.time() - t
    for r in rs:
        print(f"{r.key:26s} eval {r.eval_ps:6.1f} data {r.data_ps:6.1f} ({r.data_arc}) cin {r.cin_fF:5.2f} "
              f"fall {r.fall_ps:6.1f} pre {r.pre_ps:6.1f} Elow {r.e_low_fJ:6.2f} "
              f"Esw {r.e_sw_fJ:6.2f} leak {r.leak_nW:7.3f} VM {r.vm_mV:5.0f} hold {r.hold_margin_mV:6.0f} "
              f"{r.extra_margin_mV} setup {r.setup_margin_mV:6.0f} ({r.setup_ps_rise:.0f}/{r.setup_ps_fall:.0f}ps) "
              f"{'' if r.ok else r.failures}")
    print(f"bench wall time {a.corner} {a.temp}C, {len(items)} items, {a.jobs} sessions: {wall:.1f} s")
    from . import versus
    print("\n".join(versus.table(versus.compare({r.key: r for r in rs}, [c.name for c in load_lab(a.lab).cells]))))


if __name__ == "__main__":
    main()
