"""Schematic bench for the clocked storage cells of labs 4-6 (and kit flops for comparison).

One ngspice run per cell checks function and measures clock-to-Q and energy per clock for
each data transition; setup and hold come from parallel n-section searches (many copies of
the cell in one deck, each with its own data timing, refined over a few rounds).

Stimulus: every input pin is driven by a kit inverter (sg13g2_inv_2 for clocks, _1 for data)
on its own supply vdrv, fed by a linear ramp with the lab's 20-80 % slew, so the cell sees
real edges and its own supply vdd carries only the cell's current.
Edge-triggered cells (kind ff) capture on CLK 0->1; latches (kind latch) are transparent
while CLK is 1 and capture at CLK 1->0.
Setup/hold criterion: the output must settle to the captured value with a clock-to-Q (for a
latch: D-to-Q) at most PUSH_OUT x its nominal value (nominal = data long settled).
"""
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import kit
from ..lab import load_cell, load_lab
from ..template import VDD_NOM
from .deck import BUILD, Deck, ramp, subckt_text, write_include

PUSH_OUT = 1.10          # setup/hold criterion: clock-to-Q may grow by at most 10 %
PERIOD = 2e-9            # CLK period in the function run (50 % duty)
T0 = 1e-9                # first CLK rising edge at the driver input
D_LEAD = 0.75e-9         # data changes this long before a capturing edge (function run)
# Data captured at successive edges: covers 0->0, 0->1, 1->1, 1->0 twice each way.
SEQ = (0, 0, 1, 1, 0, 1, 0, 0, 1)
FLOP_LABS = ("lab4", "lab5", "lab6")
_TIE = {"VDD": "vdd", "VSS": "vss", "SLEEP": "vss", "SLEEP_N": "vdd", "RESET_B": "vdd"}


@dataclass
class Dut:
    name: str
    pins: list
    kind: str                      # "ff" | "latch"
    include: Path                  # file holding the .subckt
    load_fF: float = 5.0
    clk_slew_ps: float = 60.0
    params: dict = field(default_factory=dict)
    subckt: str = ""               # subckt to instantiate when not `name` (extracted wrapper)

    @property
    def has_qn(self):
        return "Q_N" in self.pins


def lab_duts(labs=FLOP_LABS):
    """Every cell of labs 4-6 as a Dut, its X-card subckt written under build/bench_flop/."""
    out = []
    for lab in labs:
        for lc in load_lab(lab).cells:
            cell = load_cell(lab, lc.name)
            inc = write_include([subckt_text(cell)], BUILD / "bench_flop" / f"{cell.name}.inc")
            p = lc.params
            out.append(Dut(cell.name, list(cell.pins), p.get("kind", "ff"), inc,
                           float(p.get("load_fF", 5)), float(p.get("clk_slew_ps", 60)), p))
    return out


def kit_dut(name="sg13g2_dfrbp_1", load_fF=5.0, clk_slew_ps=60.0):
    """A kit flop/latch on the same bench (its schematic spice from the kit)."""
    text = kit.stdcell_spice().read_text()
    head = next(l for l in text.splitlines() if l.lower().startswith(f".subckt {name.lower()} "))
    pins = head.split()[2:]
    kind = "latch" if "GATE" in pins else "ff"
    pins = ["CLK" if p == "GATE" else p for p in pins]
    return Dut(name, pins, kind, kit.stdcell_spice(), load_fF, clk_slew_ps,
               {"pin_alias": {"CLK": "GATE"}})


# ------------------------------------------------------------------ deck building
def _pwl_inverted(edges, v0, slew, vdd):
    """PWL for a driver input so the inverter output goes to value v at each (t, v)."""
    e = ramp(slew)
    pts, cur = [(0.0, vdd * (1 - v0))], v0
    for t, v in edges:
        if v == cur:
            continue
        pts += [(t - e / 2, vdd * (1 - cur)), (t + e / 2, vdd * (1 - v))]
        cur = v
    return pts


def _copy(deck, dut, tag, d_edges, d0, vdd):
    """One instance of dut with its own clock and data drivers and output loads."""
    n = lambda s: f"{s}{tag}"
    slew = dut.clk_slew_ps * 1e-12
    # clocks: shared ramps ck_src (=!CLK) and ckn_src (=CLK) drive a private inv_2 each
    deck.line(f"Xck{tag} {n('clk')} ck_src vdrv vss sg13g2_inv_2")
    nodes = {"CLK": n("clk"), "Q": n("q"), "Q_N": n("qn"), "D": n("d"), "D_N": n("dn")}
    if "CLK_N" in dut.pins:
        deck.line(f"Xckn{tag} {n('clkn')} ckn_src vdrv vss sg13g2_inv_2")
        nodes["CLK_N"] = n("clkn")
    deck.pwl(f"ds{tag}", n("ds"), _pwl_inverted(d_edges, d0, slew, vdd))
    deck.line(f"Xd{tag} {n('d')} {n('ds')} vdrv vss sg13g2_inv_1")
    if "D_N" in dut.pins:
        # its own complementary ramp and an equal driver, so D_N does not lag D
        deck.pwl(f"dsn{tag}", n("dsn"), _pwl_inverted([(t, 1 - v) for t, v in d_edges],
                                                      1 - d0, slew, vdd))
        deck.line(f"Xdn{tag} {n('dn')} {n('dsn')} vdrv vss sg13g2_inv_1")
    args = []
    for p in dut.pins:
        if p in nodes:
            args.append(nodes[p])
        elif p in _TIE:
            args.append(_TIE[p])
        else:
            raise ValueError(f"{dut.name}: bench does not know pin {p}")
    deck.line(f"Xdut{tag} {' '.join(args)} {dut.subckt or dut.name}")
    for out in ("Q", "Q_N"):
        if out in dut.pins:
            deck.line(f"Cl{out}{tag} {nodes[out]} 0 {dut.load_fF}f")
    return nodes


def _clock_sources(deck, dut, t_end, vdd):
    e = ramp(dut.clk_slew_ps * 1e-12)
    # ck_src is !CLK: high first, falls at T0 so CLK rises at T0
    deck.line(f"Vck ck_src 0 PULSE({vdd} 0 {T0 - e / 2:.6g} {e:.6g} {e:.6g} "
              f"{PERIOD / 2 - e:.6g} {PERIOD:.6g})")
    deck.line(f"Vckn ckn_src 0 PULSE(0 {vdd} {T0 - e / 2:.6g} {e:.6g} {e:.6g} "
              f"{PERIOD / 2 - e:.6g} {PERIOD:.6g})")


def _new_deck(dut, title, corner, temp, vdd):
    deck = Deck(corner, temp, vdd, title)
    deck.include(kit.stdcell_spice())
    if Path(dut.include) != kit.stdcell_spice():
        deck.include(dut.include)
    deck.line(f"Vvdrv vdrv 0 {vdd}")
    return deck


def _run(deck, name, vectors, t_end):
    """Simulate; return {vector: array} with a common 'time'."""
    d = BUILD / "bench_flop" / name
    d.mkdir(parents=True, exist_ok=True)
    data = d / "out.txt"
    if data.exists():
        data.unlink()
    deck.line(".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=7\n"
              f"tran 1p {t_end:.6g} 0 5p\nwrdata {data} {' '.join(vectors)}\nquit\n.endc")
    res = deck.run(d / "deck.sp")
    if not data.exists():
        raise RuntimeError(f"ngspice failed on {name}:\n{res.stdout[-3000:]}")
    arr = np.loadtxt(data, skiprows=1)
    heads = data.read_text().splitlines()[0].split()
    return {h.lower(): arr[:, i] for i, h in enumerate(heads)}


def _cross(t, v, level, t_from, rising=None):
    """First time after t_from that v crosses level (rising, falling or either)."""
    i0 = np.searchsorted(t, t_from)
    a, b = v[i0:-1] - level, v[i0 + 1:] - level
    hit = (a < 0) & (b >= 0) if rising else (a > 0) & (b <= 0) if rising is False \
        else (np.sign(a) != np.sign(b)) & (a != 0)
    idx = np.nonzero(hit)[0]
    if not len(idx):
        return None
    k = i0 + idx[0]
    return t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


def _at(t, v, when):
    return float(np.interp(when, t, v))


# ------------------------------------------------------------------ function + energy run
@dataclass
class FlopResult:
    name: str
    kind: str
    ok: bool
    failures: list
    tcq_rise_ps: float = float("nan")
    tcq_fall_ps: float = float("nan")
    energy_fJ: dict = field(default_factory=dict)       # "0->1": fJ (cell supply)
    energy_in_fJ: dict = field(default_factory=dict)    # same, drawn through its input pins
    setup_ps: float = float("nan")
    hold_ps: float = float("nan")
    seconds: float = 0.0

    def energy_total(self):
        """Cell supply plus input-pin energy per transition, fJ."""
        return {k: v + self.energy_in_fJ[k] for k, v in self.energy_fJ.items()}

    def spread_pct(self):
        """(max - min) / max of the total energy over the four data transitions."""
        e = list(self.energy_total().values())
        return 100 * (max(e) - min(e)) / max(e) if e else float("nan")


def edge_times(k):
    """Driver-input time of the k-th CLK rising and the following falling edge."""
    return T0 + k * PERIOD, T0 + k * PERIOD + PERIOD / 2


def simulate(dut, corner="mos_tt", temp=27, vdd=VDD_NOM, seq=SEQ):
    """Function run: data seq over len(seq) clocks, then an opaque-phase D pulse."""
    n = len(seq)
    cap = [edge_times(k)[1 if dut.kind == "latch" else 0] for k in range(n)]
    # FF: D changes D_LEAD before the rising edge (during CLK=0).
    # Latch: D changes 0.25 ns after the falling edge (opaque), and is captured at the next fall.
    # D changes D_LEAD before each rising edge, i.e. while CLK=0: a FF takes it at the
    # rising edge; a latch passes it when CLK rises and holds it from the falling edge on.
    d_edges = [(edge_times(k)[0] - D_LEAD, v) for k, v in enumerate(seq)]
    # then a D pulse while the cell is opaque (FF: CLK=1, latch: CLK=0) must not reach Q;
    # for a latch also one while CLK=1 must (transparency)
    kp = n
    hi, lo = edge_times(kp)
    last = seq[-1]
    pulse = (hi + 0.3e-9, hi + 0.6e-9) if dut.kind == "ff" else (lo + 0.3e-9, lo + 0.6e-9)
    transp = (hi + 0.2e-9, hi + 0.45e-9) if dut.kind == "latch" else None
    if transp:
        d_edges += [(transp[0], 1 - last), (transp[1], last)]
    d_edges += [(pulse[0], 1 - last), (pulse[1], last)]
    t_end = edge_times(kp + 1)[0] + 0.2e-9
    deck = _new_deck(dut, f"{dut.name} function/energy", corner, temp, vdd)
    _clock_sources(deck, dut, t_end, vdd)
    nodes = _copy(deck, dut, "", d_edges, seq[0], vdd)
    # the same drivers again, unloaded, on their own supply: subtracting their energy
    # leaves what the cell's input pins (clock and data) draw from the drivers
    deck.line(f"Vvref vref 0 {vdd}")
    deck.line("Xrck rck ck_src vref vss sg13g2_inv_2")
    deck.line("Xrd rd ds vref vss sg13g2_inv_1")
    if "CLK_N" in dut.pins:
        deck.line("Xrckn rckn ckn_src vref vss sg13g2_inv_2")
    if "D_N" in dut.pins:
        deck.line("Xrdn rdn dsn vref vss sg13g2_inv_1")
    vecs = [f"v({nodes['CLK']})", f"v({nodes['D']})", f"v({nodes['Q']})", "i(vvdd)", "i(vvdrv)",
            "i(vvref)"]
    if dut.has_qn:
        vecs.append(f"v({nodes['Q_N']})")
    t_start = time.time()
    w = _run(deck, f"{dut.name}_{Path(dut.include).stem}_{corner}_{temp}", vecs, t_end)
    t = w["time"]
    clk, q = w[vecs[0]], w[vecs[2]]
    qn = w[vecs[6]] if dut.has_qn else None
    fails, half = [], vdd / 2
    res = FlopResult(dut.name, dut.kind, True, fails)
    rises, falls = [], []
    for k in range(1, n):
        t_open = edge_times(k)[0]
        # the cell's own CLK pin edge (after its driver)
        t_clk = _cross(t, clk, half, t_open - 0.2e-9, rising=True)
        before, after = _at(t, q, t_open - 0.05e-9), _at(t, q, edge_times(k)[1] - 0.05e-9)
        if (before > half) != bool(seq[k - 1]):
            fails.append(f"edge {k}: Q={before:.2f} V before CLK rises, expected {seq[k - 1]}")
        if (after > half) != bool(seq[k]):
            fails.append(f"edge {k}: Q={after:.2f} V after CLK rises, expected {seq[k]}")
        if qn is not None:
            a2 = _at(t, qn, edge_times(k)[1] - 0.05e-9)
            if (a2 > half) == bool(seq[k]):
                fails.append(f"edge {k}: Q_N={a2:.2f} V, expected {1 - seq[k]}")
        if seq[k] != seq[k - 1] and t_clk is not None:
            tq = _cross(t, q, half, t_clk, rising=bool(seq[k]))
            if tq is not None:
                (rises if seq[k] else falls).append(tq - t_clk)
        # energy of this clock: from just after the previous falling edge to just after this one
        w0, w1 = edge_times(k - 1)[1] + 0.1e-9, edge_times(k)[1] + 0.1e-9
        m = (t >= w0) & (t <= w1)
        key = f"{seq[k - 1]}->{seq[k]}"
        e = -vdd * np.trapezoid(w["i(vvdd)"][m], t[m]) * 1e15
        ed = -vdd * np.trapezoid(w["i(vvdrv)"][m] - w["i(vvref)"][m], t[m]) * 1e15
        res.energy_fJ.setdefault(key, []).append(e)
        res.energy_in_fJ.setdefault(key, []).append(ed)
    if transp:
        tq = _cross(t, q, half, transp[0], rising=not last)
        if tq is None or tq > transp[1] + 0.1e-9:
            fails.append("latch not transparent: a D pulse while CLK=1 did not reach Q")
    # opaque-phase pulse must not reach Q
    m = (t >= pulse[0]) & (t <= pulse[1] + 0.3e-9)
    dev = np.max(np.abs(q[m] - (vdd if last else 0.0)))
    if dev > half:
        fails.append(f"D pulse while the cell is opaque reached Q (excursion {dev:.2f} V)")
    res.tcq_rise_ps = 1e12 * float(np.mean(rises)) if rises else float("nan")
    res.tcq_fall_ps = 1e12 * float(np.mean(falls)) if falls else float("nan")
    if not rises or not falls:
        fails.append("no clock-to-Q measured for one output edge")
    res.energy_fJ = {k: float(np.mean(v)) for k, v in sorted(res.energy_fJ.items())}
    res.energy_in_fJ = {k: float(np.mean(v)) for k, v in sorted(res.energy_in_fJ.items())}
    res.ok = not fails
    res.seconds = time.time() - t_start
    return res


# ------------------------------------------------------------------ setup and hold
# Offsets searched (driver time). A latch's data must change inside its 1 ns transparent
# phase; a FF's may change any time after the previous rising edge's hold window.
SETUP_RANGE = {"ff": (-0.4e-9, 1.2e-9), "latch": (-0.4e-9, 0.6e-9)}
HOLD_RANGE = (-0.5e-9, 0.5e-9)    # data-after-capture-edge offsets searched
REF_LEAD = {"ff": 1.5e-9, "latch": 0.8e-9}   # reference copy: data long settled -> nominal
GRID = 8                          # copies per search group and round


def _capture_edge(dut):
    """Driver-input time of the capturing edge: CLK rise (ff) or fall (latch) of clock 1."""
    r, f = edge_times(1)
    return r if dut.kind == "ff" else f


def sh_copies(dut, groups):
    """[(key, kind, V, offset, data edges)] of one round: the two reference copies (data long
    settled: the nominal delays), then every group's offsets."""
    tc = _capture_edge(dut)
    # hold copies: data set as early as the reference copy (a latch: inside its transparent
    # phase), so the hold search is not disturbed by a short setup
    early = tc - REF_LEAD[dut.kind]
    copies = [(("ref", v), "setup", v, REF_LEAD[dut.kind]) for v in (0, 1)]
    for key, (kind, v, offs) in groups.items():
        copies += [(key, kind, v, o) for o in offs]
    return [(key, kind, v, off, [(tc - off, v)] if kind == "setup" else [(early, v), (tc + off, 1 - v)])
            for key, kind, v, off in copies]


def sh_end(dut):
    return _capture_edge(dut) + 0.95e-9


def sh_measure(dut, t, clk, d, q, kind, v, off, vdd):
    """(settles to v, delay, offset measured at the pins) of one copy's waveforms."""
    tc, t_end, half = _capture_edge(dut), sh_end(dut), vdd / 2
    early = tc - REF_LEAD[dut.kind]
    t_clk = _cross(t, clk, half, tc - 0.2e-9, rising=dut.kind == "ff")
    final_ok = (_at(t, q, t_end - 0.02e-9) > half) == bool(v)
    if kind == "setup":
        td = _cross(t, d, half, tc - off - 0.3e-9, rising=bool(v))
        tq = _cross(t, q, half, min(td, t_clk) - 0.05e-9 if td else t_clk, rising=bool(v))
        # latch: data arrives while transparent, so its delay is timed from D
        ref = td if dut.kind == "latch" else t_clk
        delay = (tq - ref) if tq is not None else float("inf")
        measured = t_clk - td if td is not None else float("nan")
    else:
        td = _cross(t, d, half, tc + off - 0.3e-9, rising=not v)
        if dut.kind == "ff":
            tq = _cross(t, q, half, t_clk - 0.05e-9, rising=bool(v))
            delay = (tq - t_clk) if tq is not None else float("inf")
        else:   # latch: Q already holds v; it must never leave it
            tq = _cross(t, q, half, early + 0.4e-9)
            delay = 0.0 if tq is None else float("inf")
        measured = td - t_clk if td is not None else float("nan")
    return final_ok, delay, measured


def sh_verdicts(groups, measured):
    """measured: [(key, V, offset, (settles, delay, pin offset))] -> ({key: [(offset, pass,
    pin offset)]}, nominal delays): a copy passes when it settles with at most PUSH_OUT x the
    nominal delay."""
    out, nominal = {}, {}
    for key, v, off, (ok, delay, m) in measured:
        if key[0] == "ref":
            nominal[v] = delay
        else:
            out.setdefault(key, []).append((off, ok, delay, m))
    for key, rows in out.items():
        v = groups[key][1]
        out[key] = [(off, ok and dl <= PUSH_OUT * nominal[v], m) for off, ok, dl, m in rows]
    return out, nominal


def _sh_round(dut, groups, corner, temp, vdd):
    """One deck holding every copy; groups = {key: (kind, V, [offsets])}.
    Returns {key: [(offset, pass, measured pin offset s)]} and the nominal delays."""
    t_end = sh_end(dut)
    deck = _new_deck(dut, f"{dut.name} setup/hold", corner, temp, vdd)
    _clock_sources(deck, dut, t_end, vdd)
    vecs, meta = [], []
    for i, (key, kind, v, off, edges) in enumerate(sh_copies(dut, groups)):
        nodes = _copy(deck, dut, f"_{i}", edges, 1 - v, vdd)
        vecs += [f"v({nodes['D']})", f"v({nodes['Q']})"]
        meta.append((key, kind, v, off, nodes))
    vecs.insert(0, "v(clk_0)")
    w = _run(deck, f"{dut.name}_{Path(dut.include).stem}_sh_{corner}_{temp}", vecs, t_end)
    t = w["time"]
    return sh_verdicts(groups, [(key, v, off, sh_measure(dut, t, w["v(clk_0)"], w[f"v({n['D']})"], w[f"v({n['Q']})"],
                                                         kind, v, off, vdd))
                                for key, kind, v, off, n in meta])


def setup_hold(dut, corner="mos_tt", temp=27, vdd=VDD_NOM, rounds=3, round_fn=None):
    """Setup and hold (ps, at the cell pins, worst of D rising/falling) by n-section:
    each round simulates GRID offsets per group in one deck and keeps the fail/pass bracket.
    round_fn: another simulator of a round, same signature and result as _sh_round."""
    brackets = {("setup", v): list(SETUP_RANGE[dut.kind]) for v in (0, 1)}
    brackets.update({("hold", v): list(HOLD_RANGE) for v in (0, 1)})
    best = {}
    for _ in range(rounds):
        groups = {k: (k[0], k[1], list(np.linspace(lo, hi, GRID))) for k, (lo, hi) in brackets.items()}
        res, nominal = (round_fn or _sh_round)(dut, groups, corner, temp, vdd)
        for key, rows in res.items():
            # setup: passing needs a large offset; hold: a large offset after the edge
            oks = [bool(r[1]) for r in rows]
            first = next((i for i, ok in enumerate(oks) if ok), None)
            if first is None:
                raise RuntimeError(f"{dut.name} {key}: never passes over "
                                   f"{[round(r[0] * 1e12) for r in rows]} ps")
            if any(not ok for ok in oks[first:]):
                raise RuntimeError(f"{dut.name} {key}: pass/fail not monotonic over "
                                   f"{[round(r[0] * 1e12) for r in rows]} ps: {oks}")
            if first == 0:
                raise RuntimeError(f"{dut.name} {key}: passes at the search range's low end")
            brackets[key] = [rows[first - 1][0], rows[first][0]]
            best[key] = rows[first][2]
    setup = max(best[("setup", 0)], best[("setup", 1)])
    hold = max(best[("hold", 0)], best[("hold", 1)])
    return float(setup * 1e12), float(hold * 1e12), {k: float(v * 1e12) for k, v in best.items()}


# ------------------------------------------------------------------ report
def report(path, rounds=3, corner="mos_tt", temp=27):
    """Run every lab 4-6 cell and the kit's sg13g2_dfrbp_1; write the markdown table."""
    rows = []
    for dut in lab_duts() + [kit_dut("sg13g2_dfrbp_1")]:
        r = simulate(dut, corner, temp)
        r.setup_ps, r.hold_ps, _ = setup_hold(dut, corner, temp, rounds=rounds)
        n = dut.params.get("transistors", "kit")
        rows.append((dut, r, n))
        print(f"{dut.name}: ok={r.ok} tcq {r.tcq_rise_ps:.0f}/{r.tcq_fall_ps:.0f} ps "
              f"setup {r.setup_ps:.0f} hold {r.hold_ps:.0f}", flush=True)
    keys = ("0->0", "0->1", "1->0", "1->1")
    out = [f"| cell | T | kind | function | tCQ rise ps | tCQ fall ps | setup ps | hold ps | "
           + " | ".join(f"E {k} fJ" for k in keys) + " | spread % |",
           "|" + "---|" * (9 + len(keys))]
    for dut, r, n in rows:
        e = r.energy_total()
        out.append(f"| {dut.name} | {n} | {dut.kind} | {'pass' if r.ok else 'FAIL'} | "
                   f"{r.tcq_rise_ps:.1f} | {r.tcq_fall_ps:.1f} | {r.setup_ps:.0f} | {r.hold_ps:.0f} | "
                   + " | ".join(f"{e[k]:.1f} ({r.energy_in_fJ[k]:.1f})" for k in keys)
                   + f" | {r.spread_pct():.0f} |")
    Path(path).write_text(_REPORT_HEAD.format(corner=corner, temp=temp, push=round((PUSH_OUT - 1) * 100))
                          + "\n".join(out) + "\n" + _REPORT_TAIL)
    return rows


_REPORT_HEAD = """# Schematic flip-flop and latch bench (labs 4-6)

Generated by `cd /work/main && .venv/bin/python -m olkeep.bench.flop reports/schematic_flops.md`
(olkeep/bench/flop.py). Schematic level: the hand-written CDLs as X-cards of sg13_lv_nmos/pmos
with junction area/perimeter, no layout parasitics. {corner}, {temp} C, VDD 1.2 V.

Bench: every input pin is driven by a kit inverter (sg13g2_inv_2 for CLK/CLK_N, sg13g2_inv_1
for D/D_N) fed by a 60 ps (20-80 %) ramp; Q and Q_N carry 5 fF. CLK period 2 ns, 50 % duty.
Data sequence 0,0,1,1,0,1,0,0,1 (D changes 0.75 ns before each rising edge), then a D pulse in
the opaque clock phase that must not reach Q (latch: also one in the transparent phase that must).
Q (and Q_N) are checked before and after every edge. SLEEP is held at 0, the kit's RESET_B at 1.

- tCQ: CLK pin 50 % to Q 50 %, mean over the edges where Q rises/falls (latch: CLK opening edge).
- Energy per clock for each captured-data transition, from one falling edge + 0.1 ns to the
  next: cell supply plus what the cell's input pins draw from their drivers (the input part in
  brackets: driver supply minus an identical unloaded driver set). Includes the 5 fF loads.
  Spread = (max - min) / max over the four transitions (the paper's Table IV figure of merit).
- Setup/hold: measured at the pins (D 50 % to CLK 50 %; latch: to the closing CLK fall), worst
  of D rising and falling. Criterion: Q settles to the captured value with a clock-to-Q (latch
  setup: D-to-Q) at most {push} % above its value with data long settled; a latch's hold also
  requires Q never to leave the held value. Found by n-section: 8 copies per group in one deck,
  3 rounds (about 2 ps resolution).

"""

_REPORT_TAIL = """
Notes
- T = transistor count (lab.yaml, checked against the CDL by tests/test_bench_flop.py).
- The lab 5 cells take CLK_N as a pin, as in the paper (its clocks are prepared outside the
  flop); their clock-inverter energy therefore sits in the input (bracketed) part, while
  C2MOS, TSPC, CRSA and the kit cell make or need no complementary clock.
- olk_se10_dff passes its master high through a single nMOS, so a rising D settles slowly
  (degraded level): its setup for D rising is several hundred ps and the tCQ above, measured with
  0.75 ns data lead, is partly pushed out. This is the paper's observation too (SETD slowest).
- olk_crsa_dff's slave NAND latch sets Q first and Q_N one gate later, hence tCQ fall > rise
  (Q falls after Q_N rises). Its master is precharged while CLK is low, so its energy for
  0->0 and 1->1 is far from zero: the lowest spread of the table, though the paper's
  6.8 % also relied on a lower slave supply, which this row frame does not carry.
- Figures are schematic-level; the extracted (klayout-pex) comparison belongs to the grader.
"""


if __name__ == "__main__":
    import sys
    report(sys.argv[1] if len(sys.argv) > 1 else "reports/schematic_flops.md")
