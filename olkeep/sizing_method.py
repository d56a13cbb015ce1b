"""The domino sizing method (labs 1-2), applied: logical effort first, ngspice sweeps choose,
then the sizing sheet and the CDL's W/ng values are written (labs/lab1/README.md explains it).

Per cell:
  1. measure, on the schematic bench at mos_tt 27 C, the kit counterpart's worst data-pin
     capacitance and ours per um of data NMOS: the data devices get the width that gives our
     worst pin the kit's capacitance less WIRE_FF, the extra wiring charge extraction adds to
     our pins over the kit's (equal data-input capacitance on the extracted cells);
  2. logical effort (le_plan): with that input and the lab load, the path effort of the
     dynamic stage (n series data devices over a foot k times wider) and the high-skew output
     inverter gives the output PMOS width; the foot, precharge and output NMOS follow rules;
  3. a sweep around that point (output PMOS one finger either side, foot 2-4 fingers, precharge
     and output NMOS at two widths) keeps the variants whose precharge stays within PRE_MAX_PS
     and picks the fastest data->X, preferring fewer fingers within TIE of it;
  4. the keeper is not resized (two minimum PMOS in series: L is fixed); its current ratio to
     the weakest pull-down and the hold/noise margins it buys at mos_ss 125 C are reported;
  5. width on generator v2 (V2_PICKS): step 3's pick widens a cell by 3-6 sites on v2 and two
     of them do not route, so each cell takes the narrowest variant that v2 builds and that
     meets issue 14's ratios on the extracted cell; where none within reach meets them, the
     variant that costs no width (precharge and output NMOS 0.45 um), or the hand sheet when
     it meets them already.
Writing touches only the W=/ng= values of the CDL's existing device cards and the sheet.

    .venv/bin/python -m olkeep.sizing_method lab1 [cells...] [--write]   # steps 1-3 (and write)
    .venv/bin/python -m olkeep.sizing_method lab1 --apply                # step 5: V2_PICKS
    .venv/bin/python -m olkeep.sizing_method lab1 --report               # steps 1-3, report only
"""
import argparse
import csv
import math
import re
import sys
import time

from .lab import load_cell, load_lab
from .template import N_W_MAX, P_W_MAX, W_DRAW_MIN
from .bench import extracted as ex
from .bench import size as sz
from .bench.domino import classify, parse_function
from .bench.versus import KIT_FUNCTION, counterpart

ONE_FINGER = 0.1      # a data budget up to 10 % over one finger (0.90 um) stays one finger
DATA_X = (1.0,)       # data widths tried, over the linear estimate of the cap budget
WIRE_FF = 1.0         # extracted minus schematic data-pin charge, ours over the kit's (olk_dom_buf_k
                      # at 2 fingers: +1.59 fF; sg13g2_and2_1: +0.55 fF): the schematic budget is the kit's less this
PRE_MAX_PS = 300      # precharge at tt 27 C: leaves the 1 ns precharge phase room at ss 125 C
TIE = 0.02            # variants within 2 % of the fastest: fewest fingers wins (width, wiring)
MU = 2.0              # hole/electron drive ratio per um used by logical effort (textbook value)
SKEW = 0.1            # output NMOS / PMOS of the high-skew inverter
FOOT_X = (2, 3, 4)    # foot widths tried, in NMOS fingers of N_W_MAX
PC_W = (0.3, 0.45)    # precharge widths tried
NX_W = (0.3, 0.45)    # output NMOS widths tried
PX_MAX_F = 4          # output PMOS fingers at most (beyond, the sweep gains < 1 %: README)

# step 5: the sizes applied on generator v2, over the hand sheet (0.90 um data, foot 0.90, precharge
# and output NMOS 0.60, output PMOS 2.12 in 2 fingers). Extracted tt 27 C ratios to the kit and v2
# widths are in labs/lab1/README.md (make lab1-report); cells not listed keep the hand sheet
_FREE = dict(pc=0.45, nx=0.45)                       # no width: the ratios gain 2-5 %
V2_PICKS = {
    "lab1": {
        "olk_dom_buf_k": dict(_FREE, foot=2.7, px=3.18),    # data->X meets 0.6 from 3 foot fingers on
        "olk_dom_buf_nk": dict(_FREE, foot=1.8, px=3.18),   # meets 0.6 with 2 foot fingers
        "olk_dom_and2_k": dict(_FREE, foot=2.7, px=3.18),   # CLK->X meets 0.9 from 3 foot fingers on
        "olk_dom_and3_k": _FREE,        # out of reach at equal pin capacitance (README)
        # and2_nk, and3_nk keep the hand sheet: a 0.45 um precharge (less leakage into dyn) or
        # output NMOS (less charge on dyn) and they no longer hold their stated low-clock period
        # at ss 125 C (tests/test_bench_domino.py); and2_nk meets CLK->X 0.9 as drawn, the rest
        # is out of reach (2-finger data stacks: v2 refuses them).
        # or2/or4/ao22: the hand sheets meet both ratios (0.36-0.57); the step 3 picks do not
        # route on v2 (or4_nk, ao22_k) or cost 2-5 sites for nothing
    },
}


def series_depth(cell, outputs):
    """Longest chain of data NMOS from dyn down to the foot (or VSS): n of the stack."""
    rl = sz.roles(cell, outputs)
    data = [d for d in cell.devices if rl[d.name] == "data"]

    def depth(net, seen):
        if net in ("foot", "VSS"):
            return 0
        best = -math.inf
        for d in data:
            if d.name not in seen and net in (d.d, d.s):
                other = d.s if net == d.d else d.d
                best = max(best, 1 + depth(other, seen | {d.name}))
        return best
    return depth("dyn", frozenset())


def le_plan(n, footed, h):
    """Logical effort of the two-stage domino path (README): g1 of n series data devices over
    a foot FOOT_X[1] times wider, g2 of the high-skew inverter, electrical effort h = C_L/C_in.
    Returns (g1, g2, stage effort f, C_dyn/C_in: the output inverter's input over the data pin's)."""
    k = FOOT_X[1]
    g1 = (n + (1 / k if footed else 0)) / (1 + MU)
    g2 = MU * (1 + SKEW) / (1 + MU)
    f = math.sqrt(g1 * g2 * h)
    return g1, g2, f, g2 * h / f


def _snap(w, kind):
    """Total width in the fewest fingers, each a multiple of 0.01 um within the row."""
    nf = sz.fingers_for(w, kind)
    per = min(max(round(w / nf, 2), W_DRAW_MIN), N_W_MAX if kind == "nmos" else P_W_MAX)
    return round(per * nf, 3)


def _floor(w, kind):
    """The widest whole-finger width (0.01 um per finger) not above w."""
    nf = sz.fingers_for(w, kind)
    return round(math.floor(w / nf * 100 + 1e-6) / 100 * nf, 3)


def _fingers(cell, outputs, sizes):
    rl = sz.roles(cell, outputs)
    return sum(sz.fingers_for(sizes.get(rl[d.name], d.w), d.kind) for d in cell.devices)


def choose(lab, name, jobs=3, log=print):
    """(sizes {role: W}, table rows, facts dict) for one cell."""
    lb = load_lab(lab)
    lc = lb.cell(name)
    base = load_cell(lb, name)
    outs = parse_function(lc.params["function"], base.pins)
    pins = classify(base, outs)
    kit_name = counterpart(name)
    kit = ex.Item(f"{kit_name}:schematic", kit_name, ex.kit_schematic_netlist(kit_name),
                  dict(lc.params), "", function=KIT_FUNCTION[kit_name])
    (_, probe), = sz.variants(lab, name, {"data": [N_W_MAX]})
    probe.key = f"{name}_probe"
    r_kit, r0 = sz.run_split([kit, probe], "mos_tt", 27, "edges", f"{name}_probe", 2)
    cin_per_um = r0.cin_fF / N_W_MAX
    budget = r_kit.cin_fF - WIRE_FF
    w_data = _floor(budget / cin_per_um, "nmos")
    if w_data < N_W_MAX * (1 + ONE_FINGER):
        w_data = min(w_data, N_W_MAX)     # a second finger's strip and wire on dyn cost more
    n = series_depth(base, pins.outputs)
    footed = pins.clock == "CLK"
    h = lc.params["load_fF"] / (cin_per_um * w_data)
    g1, g2, f, dyn_ratio = le_plan(n, footed, h)
    # C_dyn / C_in in data-NMOS um -> output inverter width, PMOS share 1/(1+SKEW)
    w_inv = dyn_ratio * w_data
    px_le = min(w_inv / (1 + SKEW), PX_MAX_F * P_W_MAX)
    nf_px = sz.fingers_for(px_le, "pmos")
    px_try = sorted({_snap(P_W_MAX * f_, "pmos") for f_ in (nf_px - 1, nf_px) if f_ >= 2})
    facts = dict(kit=kit_name, kit_cin=r_kit.cin_fF, kit_delay=max(r_kit.eval_ps, r_kit.fall_ps),
                 cin_per_um=cin_per_um, w_data=w_data, n=n, h=h, g1=g1, g2=g2, f=f, px_le=px_le)
    log(f"{name}: kit {kit_name} cin {r_kit.cin_fF:.2f} fF, ours {cin_per_um:.2f} fF/um -> data "
        f"{w_data} um; LE n={n} h={h:.1f} g1={g1:.2f} g2={g2:.2f} f={f:.2f} -> PMOS {px_le:.2f} um")
    # the pin cap grows less than linearly with fingers: try wider, keep those within budget
    grid = {"data": sorted({_floor(w_data * x, "nmos") for x in DATA_X}), "px": px_try, "nx": list(NX_W)}
    if footed:
        grid["foot"] = [_snap(N_W_MAX * k, "nmos") for k in FOOT_X]
    grid["pc"] = list(PC_W)
    vs = sz.variants(lab, name, grid)
    rs = sz.run_split([it for _, it in vs], "mos_tt", 27, "edges", f"{name}_sweep", jobs)
    rows = [(s, r) for (s, _), r in zip(vs, rs)]
    ok = [(s, r) for s, r in rows if r.ok and r.pre_ps <= PRE_MAX_PS and r.cin_fF <= budget]
    if not ok:
        raise RuntimeError(f"{name}: no variant precharges within {PRE_MAX_PS} ps")
    best = min(r.data_ps for _, r in ok)
    near = [(s, r) for s, r in ok if r.data_ps <= best * (1 + TIE)]
    pick = min(near, key=lambda sr: (_fingers(base, pins.outputs, sr[0]), sr[1].data_ps))
    return pick[0], rows, facts | dict(pick=pick[1])


NOISE_MV = (150, 250, 350, 450)   # DC input noise levels of the margin table


def margins(lab, names, jobs=3):
    """{cell: {noise mV: hold margin mV}} at mos_ss 125 C on the schematic as written: dyn -
    VM at the end of the stated window (half the low-clock period), every input at that
    noise level. The keeper's worth: the margin it keeps where its twin has none."""
    lb = load_lab(lab)
    items = []
    for name in names:
        for mv in NOISE_MV:
            it = ex.lab_item(lb, name, ex.schematic_netlist(load_cell(lb, name)))
            it.key = f"{name}@{mv}"
            it.params["input_noise_mV"] = mv
            items.append(it)
    rs = sz.run_split(items, "mos_ss", 125, "hold", f"{lab}_margins", jobs)
    out = {}
    for it, r in zip(items, rs):
        out.setdefault(it.cell, {})[it.params["input_noise_mV"]] = r.hold_margin_mV
    return out


# ------------------------------------------------------------------ writing
def sized_devices(lab, name, sizes):
    """{device: (type, W, fingers)} of the cell at `sizes` (roles not in sizes keep theirs)."""
    lb = load_lab(lab)
    base = load_cell(lb, name)
    outs = parse_function(lb.cell(name).params["function"], base.pins)
    cell = sz.resize(base, classify(base, outs).outputs, sizes)
    return {d.name: (d.kind, d.w, d.fingers) for d in cell.devices}


def write_sheet(path, devices):
    with open(path, "w", newline="") as f:
        w = csv.writer(f, lineterminator="\n")
        w.writerow(["device", "type", "W", "L", "fingers"])
        for name, (kind, wd, nf) in devices.items():
            w.writerow([name, kind, f"{wd:.2f}", "0.13", nf])


_W = re.compile(r"(\bW=)([0-9.]+(?:e-?\d+)?[a-z]*)", re.I)
_NG = re.compile(r"(\bng=)(\d+)", re.I)


def rewrite_cdl(text, devices):
    """The CDL text with each device card's W= (and ng=, added after L= when a device gains
    fingers) set from devices; every other character is kept."""
    out, seen = [], set()
    for line in text.splitlines(keepends=True):
        m = re.match(r"\s*M(\S+)\s", line, re.I)
        name = m and next((d for d in devices if d.upper() == m.group(1).upper()), None)
        if not name:
            out.append(line)
            continue
        _, w, nf = devices[name]
        if len(_W.findall(line)) != 1:
            raise ValueError(f"card M{name}: expected one W= on its line")
        line = _W.sub(lambda mm: f"{mm.group(1)}{w:.2f}u", line)
        if _NG.search(line):
            line = _NG.sub(lambda mm: f"{mm.group(1)}{nf}", line)
        elif nf > 1:
            line = re.sub(r"(\bL=\S+)", rf"\1 ng={nf}", line, count=1, flags=re.I)
        out.append(line)
        seen.add(name)
    missing = set(devices) - seen
    if missing:
        raise ValueError(f"no card for {sorted(missing)}")
    return "".join(out)


def write_cell(lab, name, sizes):
    lc = load_lab(lab).cell(name)
    devs = sized_devices(lab, name, sizes)
    lc.cdl.write_text(rewrite_cdl(lc.cdl.read_text(), devs))
    write_sheet(lc.sizing, devs)
    load_cell(lab, name)        # the sheet and the CDL agree (apply_sizing refuses otherwise)


CHOICES = ex.BUILD / "sizing"


def _save(lab, name, sizes, facts, nvar):
    """What was chosen and why, kept per cell for the report (a run may choose a few cells)."""
    import json
    r = facts["pick"]
    d = {k: v for k, v in facts.items() if k != "pick"} | dict(
        sizes=sizes, variants=nvar, data_ps=r.data_ps, eval_ps=r.eval_ps, cin_fF=r.cin_fF, pre_ps=r.pre_ps)
    (CHOICES / lab).mkdir(parents=True, exist_ok=True)
    (CHOICES / lab / f"{name}.json").write_text(json.dumps(d, indent=1))


def write_report(lab):
    """reports/sizing_<lab>.md: what the method chose for each cell, and why."""
    import json
    from pathlib import Path
    from types import SimpleNamespace
    path = Path(__file__).resolve().parents[1] / "reports" / f"sizing_{lab}.md"
    rows = []
    for lc in load_lab(lab).cells:
        f = CHOICES / lab / f"{lc.name}.json"
        if f.exists():
            d = json.loads(f.read_text())
            d["pick"] = SimpleNamespace(**{k: d[k] for k in ("data_ps", "eval_ps", "cin_fF", "pre_ps")})
            rows.append((lc.name, d["sizes"], d, d["variants"]))
    L = [f"# {lab} sizing (olkeep/sizing_method.py)", "",
         f"Regenerate: `.venv/bin/python -m olkeep.sizing_method {lab} --report` (steps 1-3; `--write` also writes "
         "these picks into the sheets, which generator v2 does not take as they are: step 5 below). Schematic bench (olkeep/bench/extracted.py decks on the CDL), mos_tt 27 C, lab load "
         "and slews. Method: labs/lab1/README.md. Widths are total um (fingers in brackets).", "",
         "| cell | kit (its data pin fF, worst ps) | n | h | g1 | g2 | f | LE PMOS um | data | foot | precharge | "
         "out PMOS | out NMOS | data->X ps | CLK->X ps | data pin fF | precharge ps | variants |",
         "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for name, sizes, f, nv in rows:
        r = f["pick"]
        w = lambda role, kind: ("-" if role not in sizes else
                                f"{sizes[role]:.2f} ({sz.fingers_for(sizes[role], kind)})")
        L.append(f"| {name} | {f['kit']} ({f['kit_cin']:.2f}, {f['kit_delay']:.1f}) | {f['n']} | {f['h']:.1f} | "
                 f"{f['g1']:.2f} | {f['g2']:.2f} | {f['f']:.2f} | {f['px_le']:.2f} | {w('data', 'nmos')} | "
                 f"{w('foot', 'nmos')} | {w('pc', 'pmos')} | {w('px', 'pmos')} | {w('nx', 'nmos')} | "
                 f"{r.data_ps:.1f} | {r.eval_ps:.1f} | {r.cin_fF:.2f} | {r.pre_ps:.1f} | {nv} |")
    L += ["", "Keepers are not resized (two 0.30 um PMOS in series, L fixed at 0.13 um).", ""]
    L += _applied_table(lab)
    path.write_text("\n".join(L) + "\n")
    return path


def _applied_table(lab):
    """Step 5: the sheets as they stand (V2_PICKS applied by --apply), per role."""
    picks = V2_PICKS.get(lab, {})
    L = ["## Step 5: the sheets on generator v2", "",
         f"`.venv/bin/python -m olkeep.sizing_method {lab} --apply` writes V2_PICKS over the hand sheets; "
         "why each cell took its variant (v2 widths, extracted ratios): labs/lab1/README.md. Total um "
         "(fingers) per role, as the sheets stand.", "",
         "| cell | step 5 | data | foot | precharge | out PMOS | out NMOS |", "|---|---|---|---|---|---|---|"]
    lb = load_lab(lab)
    for lc in lb.cells:
        cell = load_cell(lb, lc.name)
        rl = sz.roles(cell, classify(cell, parse_function(lc.params["function"], cell.pins)).outputs)
        by = {rl[d.name]: f"{d.w:.2f} ({d.fingers})" for d in cell.devices}
        how = ", ".join(f"{k} {v}" for k, v in picks[lc.name].items()) if lc.name in picks else "hand sheet"
        L.append(f"| {lc.name} | {how} | " + " | ".join(by.get(r, "-") for r in ("data", "foot", "pc", "px", "nx")) + " |")
    return L


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("lab")
    ap.add_argument("cells", nargs="*")
    ap.add_argument("--write", action="store_true")
    ap.add_argument("--margins", action="store_true", help="only the hold/noise margin table")
    ap.add_argument("--apply", action="store_true", help="write step 5's V2_PICKS into the sheets")
    ap.add_argument("--report", action="store_true", help="steps 1-3 into reports/sizing_<lab>.md, sheets untouched")
    ap.add_argument("-j", "--jobs", type=int, default=3)
    a = ap.parse_args(argv)
    lb = load_lab(a.lab)
    if a.margins:
        names = a.cells or [c.name for c in lb.cells]
        m = margins(a.lab, names, a.jobs)
        print("| cell | " + " | ".join(f"{mv} mV" for mv in NOISE_MV) + " |")
        for n in names:
            print(f"| {n} | " + " | ".join(f"{m[n][mv]:.0f}" for mv in NOISE_MV) + " |")
        return 0
    if a.apply:
        for name, sizes in V2_PICKS.get(a.lab, {}).items():
            if not a.cells or name in a.cells:
                write_cell(a.lab, name, sizes)
                print(f"{name}: {sizes}")
        return 0
    for lc in lb.cells:
        if a.cells and lc.name not in a.cells:
            continue
        t = time.time()
        sizes, table, facts = choose(a.lab, lc.name, a.jobs)
        r = facts["pick"]
        print(f"{lc.name}: pick {sizes}: data->X {r.data_ps:.1f} ps, CLK->X {r.eval_ps:.1f} ps, "
              f"cin {r.cin_fF:.2f} fF (kit {facts['kit_cin']:.2f}), kit worst {facts['kit_delay']:.1f} ps, "
              f"precharge {r.pre_ps:.1f} ps ({len(table)} variants, {time.time() - t:.0f} s)", flush=True)
        if a.write:
            write_cell(a.lab, lc.name, sizes)
        if a.write or a.report:
            _save(a.lab, lc.name, sizes, facts, len(table))
    if a.write or a.report:
        print(write_report(a.lab))
    return 0


if __name__ == "__main__":
    sys.exit(main())
