"""Grader rows for the clocked storage cells (latches, flip-flops) on their extracted netlist.

The same bench as the schematic one (olkeep.bench.flop: kit-inverter drivers, the lab load,
push-out criterion), run on the kpex wrapper of the submitted layout:

  delay         mos_tt 27 C: clock-to-Q from CLK rising (a latch opens then), worst of Q rising
                and falling; compared with the reference (+10 %) by the grader
  clock_energy  mos_tt 27 C: energy per clock (cell supply + what its pins draw), mean
                over the 0->0, 0->1, 1->0, 1->1 data transitions; vs the reference (+10 %)
  hold_ss_125   mos_ss 125 C: the function run (every transition captured, a D pulse while
                opaque does not reach Q) with the clock low for half the stated low-clock
                period, so the dynamic nodes must keep their state that long; the value is
                the hold time by bisection (reported)
  setup_ff_m40  mos_ff -40 C: setup time by bisection at most the lab's stated setup_ps,
                and the function run passes
  run_150c      mos_tt 150 C: the function run passes (reported: clock-to-Q)
"""
import math
from pathlib import Path

from . import flop as F

CORNER = {"delay": ("mos_tt", 27), "clock_energy": ("mos_tt", 27),
          "hold_ss_125": ("mos_ss", 125), "setup_ff_m40": ("mos_ff", -40),
          "run_150c": ("mos_tt", 150)}
NEEDS_SH = {"hold_ss_125", "setup_ff_m40"}   # rows that need the setup/hold search


def pex_dut(lc, px, name):
    """A Dut on the extracted wrapper `px` (olkeep.pex.Pex) of lab cell lc; `name` must be
    unique among concurrent runs (it names the bench folder)."""
    p = lc.params
    return F.Dut(name, list(px.pins), p.get("kind", "ff"), Path(px.wrapper),
                 float(p.get("load_fF", 5)), float(p.get("clk_slew_ps", 60)), dict(p),
                 subckt=px.subckt)


def _period_error(lc):
    want = float(lc.params.get("low_clock_period_ns", F.PERIOD * 1e9))
    if not math.isclose(want, F.PERIOD * 1e9):
        return (f"not run: the flop bench clocks at {F.PERIOD * 1e9:g} ns, the lab states a "
                f"{want:g} ns low-clock period")
    return None


def _row(value, unit, ok, detail):
    return {"value": value, "unit": unit, "pass": ok, "detail": detail}


def rows_at(dut, lc, corner, temp, checks):
    """{check: row} for the checks measured at (corner, temp); a failed run is {"error"}."""
    want = [c for c in checks if CORNER[c] == (corner, temp)]
    if not want:
        return {}
    where = f"{corner} {temp:g} C"
    bad = _period_error(lc)
    if bad:
        return {c: {"error": bad} for c in want}
    try:
        r = F.simulate(dut, corner, temp)
    except Exception as e:
        msg = str(e).strip().splitlines()[0][:160] if str(e).strip() else type(e).__name__
        return {c: {"error": f"not run: ngspice failed at {where} ({msg})"} for c in want}
    fails = "; ".join(r.failures[:3])
    tcq = max(r.tcq_rise_ps, r.tcq_fall_ps)
    tcq = None if math.isnan(tcq) else round(tcq, 2)
    sh, sh_err = None, ""
    if r.ok and NEEDS_SH & set(want):
        try:
            sh = F.setup_hold(dut, corner, temp)
        except Exception as e:
            sh_err = str(e).strip().splitlines()[0][:200] if str(e).strip() else type(e).__name__
    edge = "CLK rising" if dut.kind == "ff" else "CLK rising (the latch opens, D already set)"
    out = {}
    for c in want:
        if c == "delay":
            out[c] = _row(value=tcq, unit="ps", ok=False if not r.ok else None,
                          detail=fails or f"clock-to-Q from {edge}, worst of rise "
                          f"{r.tcq_rise_ps:.1f} / fall {r.tcq_fall_ps:.1f} ps, {dut.load_fF:g} fF, "
                          f"{where}; pass: at most the reference +10 %")
        elif c == "clock_energy":
            e = r.energy_total()
            v = round(sum(e.values()) / len(e), 2) if e else None
            out[c] = _row(value=v, unit="fJ", ok=False if not r.ok or v is None else None,
                          detail=fails or "energy per clock, mean of " + ", ".join(
                              f"{k} {x:.1f}" for k, x in e.items()) + f" fJ (cell supply + its pins), "
                          f"{where}; pass: at most the reference +10 %")
        elif c == "hold_ss_125":
            if not r.ok:
                out[c] = _row(value=None, unit="ps", ok=False,
                              detail=f"{fails} ({where}, clock low {F.PERIOD * 5e8:g} ns)")
            elif sh is None:
                out[c] = _row(value=None, unit="ps", ok=False,
                              detail=f"hold search failed at {where}: {sh_err}")
            else:
                out[c] = _row(value=round(sh[1], 1), unit="ps", ok=True,
                              detail=f"hold time {sh[1]:.0f} ps (data may change this long after "
                              f"the capturing edge; push-out {F.PUSH_OUT:g}x), {where}; function "
                              f"run passes with CLK low {F.PERIOD * 5e8:g} ns (half the stated "
                              f"{lc.params.get('low_clock_period_ns')} ns period); pass: function holds")
        elif c == "setup_ff_m40":
            stated = float(lc.params["setup_ps"])
            if not r.ok:
                out[c] = _row(value=None, unit="ps", ok=False, detail=f"{fails} ({where})")
            elif sh is None:
                out[c] = _row(value=None, unit="ps", ok=False,
                              detail=f"setup search failed at {where}: {sh_err}")
            else:
                ok = sh[0] <= stated
                out[c] = _row(value=round(sh[0], 1), unit="ps", ok=ok,
                              detail=f"setup {sh[0]:.0f} ps (push-out {F.PUSH_OUT:g}x), stated "
                              f"{stated:g} ps, {where}; pass: setup <= stated, function run passes")
        elif c == "run_150c":
            out[c] = _row(value=tcq, unit="ps", ok=r.ok,
                          detail=fails or f"reported, {where}: clock-to-Q {r.tcq_rise_ps:.1f} / "
                          f"{r.tcq_fall_ps:.1f} ps, energy/clock spread {r.spread_pct():.0f} %; "
                          "pass: function run passes")
    return out
