"""Validation of the characterizer against something we did not write: the kit's own cells
(sg13g2_inv_1, and2_1, or4_1, dfrbp_1: their GDS through the same klayout-pex flow, the same
char.py decks) compared with the kit's typ Liberty at every table point.

    python -m olkeep.views kit-check     -> reports/liberty-vs-kit.md  (make liberty-check)

Kit cells are baselines only: nothing of them goes into lib/.
"""
import statistics
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import char, libparse
from . import selfcap as SC
from . import corners as C
from .targets import KIT_BASELINES, kit_target

ROOT = Path(__file__).resolve().parents[2]
REPORT = ROOT / "reports" / "liberty-vs-kit.md"
AIM = {"median": 5.0, "worst": 10.0}      # % on delay and transition tables
KINDS = (("cell_rise", "rise", 0), ("cell_fall", "fall", 0), ("rise_transition", "rise", 1),
         ("fall_transition", "fall", 1))
POWER = (("rise_power", "rise", 2), ("fall_power", "fall", 2))


def _kit_timing(cell, out, pin):
    o = cell.find("pin", out)
    for g in o.all("timing"):
        if g.attr("related_pin") == pin and g.attr("timing_type") in ("combinational", "rising_edge", None):
            return g
    return None


def _kit_power(cell, out, pin):
    o = cell.find("pin", out)
    for g in o.all("internal_power"):
        if g.attr("related_pin") == pin and g.attr("when") is None:
            return g
    return None


def compare(t, r):
    """[(kind, cell, arc, i, j, ours, kit, error %)] at every table point."""
    kit = C.kit_library("typ").find("cell", t.name)
    rows = []
    for aid, a in sorted(r["arcs"].items()):
        pin, outs = aid.split(">")
        for o in outs.split("/"):
            suf = "" if o == outs.split("/")[0] else f":{o}"
            tm, pw = _kit_timing(kit, o, pin), _kit_power(kit, o, pin)
            for kinds, grp, scale in ((KINDS, tm, 1e9), (POWER, pw, 1e12)):
                if grp is None:
                    continue
                for kind, key, idx in kinds:
                    g = grp.find(kind)
                    if g is None:
                        continue
                    _, _, vals = libparse.table(g)
                    for i, j, got, fail in a["points"]:
                        if key + suf in got and vals[i][j] != 0:
                            ours = got[key + suf][idx] * scale
                            rows.append((kind, t.name, f"{pin}>{o}", i, j, ours, vals[i][j],
                                         100 * (ours - vals[i][j]) / abs(vals[i][j])))
    for p, (cr, cf) in sorted(r["caps"].items()):
        kp = kit.find("pin", p)
        for kind, ours in (("rise_capacitance", cr), ("fall_capacitance", cf)):
            kv = float(kp.attr(kind))
            rows.append(("pin capacitance", t.name, p, 0, 0, ours * 1e12, kv, 100 * (ours * 1e12 - kv) / kv))
    return rows


def _first_row(r, aid, key, idx):
    """Transition (ns) at the smallest slew and the two smallest loads, or None."""
    got = {j: g for i, j, g, fail in r["arcs"][aid]["points"] if i == 0 and j < 2 and not fail}
    return [got[j][key][idx] * 1e9 for j in (0, 1)] if len(got) == 2 and key in got[0] else None


def selfcap(t, r, bare):
    """[(cell, arc, edge, C_own fF: kit, ours, ours without extracted capacitors; klayout-pex
    wiring on the output fF; our error at the smallest load %)] from the transition tables'
    first row (selfcap.py); bare: our result on the capacitor-free netlist."""
    kit = C.kit_library("typ").find("cell", t.name)
    slews, loads = C.indices()
    out = []
    for aid in sorted(r["arcs"]):
        pin, outs = aid.split(">")
        o = outs.split("/")[0]
        tm = _kit_timing(kit, o, pin)
        for kind, key, idx in KINDS[2:]:
            _, _, vals = libparse.table(tm.find(kind))
            row, row0 = _first_row(r, aid, key, idx), _first_row(bare, aid, key, idx)
            if row and row0:
                out.append((t.name, aid, key, *(SC.implied(x, loads) * 1e3 for x in (vals[0], row, row0)),
                            SC.wiring(t.netlist, o) * 1e3, 100 * (row[0] - vals[0][0]) / vals[0][0]))
    return out


def _selfcap_lines(tg, res, jobs):
    corner = C.corner("typ")
    bare = [SC.without_caps(t) for t in tg]
    with ThreadPoolExecutor(jobs) as ex:
        bres = list(ex.map(lambda t: char.run(t, corner), bare))
    rows = [x for t, r, b in zip(tg, res, bres) for x in selfcap(t, r, b)]
    if not rows:
        return []
    d = [r[4] - r[3] for r in rows]
    kx = [r[3] - r[5] for r in rows]
    ox = [r[4] - r[5] for r in rows]
    return ["", "## The output node's own capacitance (measured)", "",
            "A transition table implies the capacitance the output node carries itself: tr(C) = k (C_own + C), "
            "k from the table's first two loads at the smallest input slew (olkeep/views/selfcap.py; for a "
            "two-stage cell C_own also carries the first stage's share). The kit's tables were made on its QRC "
            "extraction, ours on klayout-pex 2.5D. To split ours, the same decks run on the extracted netlist "
            "with every capacitor removed (devices with their layout junctions and the wire resistance only: "
            "'devices'); 'klayout-pex wiring' is the sum of its capacitors with one terminal on the output net.", "",
            "| cell | arc | edge | C_own kit fF | C_own ours fF | C_own devices fF | ours - kit fF | kit - devices fF | "
            "ours - devices fF | klayout-pex wiring on the output fF | our transition at 0.001 pF vs kit % |",
            "|---|---|---|---|---|---|---|---|---|---|---|"] + [
        f"| {c} | {a} | {e} | {k:.2f} | {o:.2f} | {b:.2f} | {o - k:+.2f} | {k - b:+.2f} | {o - b:+.2f} | {w:.2f} | "
        f"{err:+.1f} |" for c, a, e, k, o, b, w, err in rows] + [
        "", f"Our tables imply {min(d):+.2f} to {max(d):+.2f} fF more on the output node than the kit's (median "
        f"{statistics.median(d):+.2f} fF). Over the devices alone, klayout-pex's capacitors add {min(ox):+.2f} to "
        f"{max(ox):+.2f} fF (median {statistics.median(ox):+.2f}), the kit's extraction {min(kx):+.2f} to "
        f"{max(kx):+.2f} fF (median {statistics.median(kx):+.2f}): the difference is the parasitic capacitance the "
        "two extractions put on the cell's own nodes. At the 0.001 pF load it is the whole difference: with a "
        "C_own of a few fF, 0.5-1.5 fF more is 10-15 % more transition and delay there, and under 1 % at the "
        "loads where the external capacitance dominates, which is why the medians meet the aim and the worst "
        "points do not."]


def _pct(xs, q):
    xs = sorted(xs)
    k = (len(xs) - 1) * q
    lo = int(k)
    return xs[lo] + (xs[min(lo + 1, len(xs) - 1)] - xs[lo]) * (k - lo)


def stats(rows):
    """{kind: (n, median |e|, p90 |e|, worst |e|, worst row)}."""
    out = {}
    for kind in dict.fromkeys(r[0] for r in rows):
        es = [r for r in rows if r[0] == kind]
        ab = [abs(r[7]) for r in es]
        worst = max(es, key=lambda r: abs(r[7]))
        out[kind] = (len(es), statistics.median(ab), _pct(ab, 0.9), abs(worst[7]), worst)
    return out


def report(jobs=3):
    t0 = time.time()
    corner = C.corner("typ")
    tg = [kit_target(n) for n in KIT_BASELINES]
    with ThreadPoolExecutor(jobs) as ex:
        res = list(ex.map(lambda t: char.run(t, corner), tg))
    rows = [x for t, r in zip(tg, res) for x in compare(t, r)]
    st = stats(rows)
    slews, loads = C.indices()
    L = ["# Our characterizer on the kit's own cells vs the kit's typ Liberty", "",
         f"Regenerate: `make liberty-check` (`.venv/bin/python -m olkeep.views kit-check`), "
         f"{time.time() - t0:.0f} s wall here ({sum(not r.get('cached') for r in res)} of {len(res)} cells "
         f"simulated, the rest from the cache; ngspice time of the tables: "
         f"{', '.join(f'{t.name} {r['seconds']:.0f} s' for t, r in zip(tg, res))}). Cells: {', '.join(KIT_BASELINES)}, each from the kit GDS "
         "through the same klayout-pex flow (olkeep/pex.py) and the same decks as our cells "
         "(olkeep/views/char.py), at the kit's typ corner "
         f"({corner.kit_name}: {corner.mos}, {corner.vdd:g} V, {corner.temp:g} C), on the kit's 7 x 7 "
         "indices; compared with libs.ref/sg13g2_stdcell/lib at every table point. "
         "Error = (ours - kit) / kit; statistics over |error|.", "",
         f"Aim: median <= {AIM['median']:g} % and worst <= {AIM['worst']:g} % on delay and transition tables.", "",
         "| table kind | points | median % | 90th pct % | worst % | worst at | aim |",
         "|---|---|---|---|---|---|---|"]
    verdicts = []
    for kind, (n, med, p90, worst, w) in st.items():
        aimed = kind in [k for k, _, _ in KINDS]
        ok = med <= AIM["median"] and worst <= AIM["worst"]
        if aimed:
            verdicts.append((kind, med, worst, ok))
        where = f"{w[1]} {w[2]} slew {slews[w[3]]:g} ns, load {loads[w[4]]:g} pF" if "capacitance" not in kind else f"{w[1]} {w[2]}"
        L.append(f"| {kind} | {n} | {med:.1f} | {p90:.1f} | {worst:.1f} | {where} "
                 f"(ours {w[5]:.4g}, kit {w[6]:.4g}) | {('met' if ok else 'not met') if aimed else '-'} |")
    L += ["", "Per cell and arc (delay and transition tables, median / worst |error| %):", "",
          "| cell | arc | cell_rise | cell_fall | rise_transition | fall_transition |", "|---|---|---|---|---|---|"]
    for cell, arc in dict.fromkeys((r[1], r[2]) for r in rows if r[0] in [k for k, _, _ in KINDS]):
        cols = []
        for kind, _, _ in KINDS:
            es = [abs(r[7]) for r in rows if r[1] == cell and r[2] == arc and r[0] == kind]
            cols.append(f"{statistics.median(es):.1f} / {max(es):.1f}" if es else "-")
        L.append(f"| {cell} | {arc} | " + " | ".join(cols) + " |")
    first = {k: max((abs(r[7]) for r in rows if r[0] == k and r[4] > 0), default=0.0) for k, _, _ in KINDS}
    col0 = {k: sum(1 for r in rows if r[0] == k and r[4] == 0 and abs(r[7]) > AIM["worst"]) for k, _, _ in KINDS}
    over = {k: sum(1 for r in rows if r[0] == k and abs(r[7]) > AIM["worst"]) for k, _, _ in KINDS}
    L += ["", "## Where the differences come from (explained, not tuned away)", "",
          "- The points over 10 % sit at the smallest load, 0.001 pF: "
          + "; ".join(f"{k} {col0[k]} of {over[k]}" for k, _, _ in KINDS)
          + " points over 10 % are in that column. Without it the worst errors are "
          + ", ".join(f"{k} {first[k]:.1f} %" for k, _, _ in KINDS)
          + ". There the output's load is mostly the cell's own drain and wiring capacitance, so the "
          "difference is the parasitic extraction: ours is klayout-pex 2.5D (RC; CC where kpex's own check "
          "rejects RC), the kit's the QRC deck of its characterization (ReleaseNotes.txt, rev 0.1.0); our "
          "0.001 pF delays and transitions come out higher, i.e. more capacitance on the output node.",
          "- Stimulus: as the kit's release notes say of its own characterization ('buf_1' active driver), "
          "our input edges have the shape of the kit's sg13g2_buf_1 output (olkeep/views/driver.py), scaled to "
          "the index's 20-80 % time. With ideal linear ramps (char.STIMULUS = 'ramp'; measured on inv_1 while "
          "this was built, not rerun by this command) the errors along the table's diagonal (input "
          "slew comparable to the output transition) were 8-18 % on inv_1; with the driver shape they are "
          "2-4 %.",
          "- Simulator settings: ngspice-45 with the kit's PSP models, each table point its own run, reltol 1e-4, "
          "trtol 0.05, 50 ps maximum step (olkeep/views/char.py RUN_OPTIONS); reports/char-accuracy.md "
          "compares them with a 2 ps / reltol 1e-5 run.",
          "- Internal power and pin capacitance are not aims. Ours: internal energy = supply energy over the "
          "edge less C_load x VDD^2 on a rising output; pin capacitance = the pin's charge over its edge / VDD "
          "with the output unloaded, Miller charge included. The kit does not state its conventions; the "
          "differences (power 2-4x on inv_1, capacitance +37 % median) say they differ.", "",
          "Aims, per table kind:", ""] + [
        f"- {k} (characterizer vs kit typ Liberty on kit cells, {k}: median <= {AIM['median']:g} %, worst "
        f"<= {AIM['worst']:g} %): median {m:.1f} %, worst {w:.1f} %: {'met' if ok else '**NOT met**'}."
        for k, m, w, ok in verdicts] + _selfcap_lines(tg, res, jobs)
    REPORT.parent.mkdir(parents=True, exist_ok=True)
    REPORT.write_text("\n".join(L) + "\n")
    return REPORT, verdicts
