"""Check a lab's built reference cells with the kit: DRC alone and in every abutment
arrangement (one kit DRC run for the whole lab), LVS against the hand-written CDL (cells in
parallel), and the drawn width against the placer's proven optimum.

`python -m olkeep.check lab1` prints a table and the stage wall times;
`--report` also writes reports/widths.md.
"""
import argparse
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as db

from . import drc, kit
from . import lab as labmod
from . import template as T
from .build import build_lab
from .gen import BUILD

ROOT = Path(__file__).resolve().parent.parent
KIT_NEIGHBOUR = {"lab1": "sg13g2_and2_1 5, sg13g2_or4_1 8", "lab3": "sg13g2_xor2_1 8, sg13g2_mux2_1 10",
                 "lab4": "sg13g2_dlhq_1 (latch), sg13g2_dfrbp_1 29", "lab5": "sg13g2_dfrbp_1 29",
                 "lab6": "sg13g2_dfrbp_1 29"}
MODELS_NOTE = ("Models (olkeep/place.py, reports/placement.md): ST split gates + tight stacks, T tight "
               "stacks, S split gates, C one gate net per column, all nodes contacted. A cell is built "
               "from the richest model whose proven-minimum placements route; 'proven optimum' is "
               "that model's; a model whose proof its deterministic budget leaves UNKNOWN is refused, never "
               "claimed optimal. v2 routes poly and Metal1; in labs 3-6 a placement Metal1 alone does not "
               "route gets a second try with short vertical Metal2 wires (olkeep/route_m2.py). Model v1 "
               "is the old slot generator (olkeep/v1, Metal1 + Metal2), used for cells of labs 3-6 that v2 "
               "cannot build, at v1's proven optimum (widened by gate columns only where that does not route). "
               "Every build is bounded by a work budget (olkeep/effort.py; `effort` = units used, "
               "about CPU seconds), `cpu s` is the measured CPU time of the cell's build process.")


def drawn_sites(gds, name):
    """Width of the prBoundary in sites, as drawn (a float: a bad cell need not be whole)."""
    ly = db.Layout()
    ly.read(str(gds))
    c = ly.cell(name)
    b = c.dbbox_per_layer(ly.layer(*T.LAYERS["prBoundary"]))
    return b.width() / T.SITE


def check_lab(lab, jobs=None):
    """{cell: row} with drc {arrangement: {rule: n}}, lvs bool/text, sites, optimum."""
    t0 = time.time()
    built = build_lab(lab, jobs)
    t_build = time.time() - t0
    lb = labmod.load_lab(lab)
    ok = [(Path(r["gds"]), n) for n, r in built.items() if "error" not in r]
    run = BUILD / "check" / lab
    t1 = time.time()

    def lvs(item):
        gds, name = item
        c = next(x for x in lb.cells if x.name == name)
        return name, kit.run_lvs(gds, c.cdl, name, run / f"lvs_{name}")
    with ThreadPoolExecutor(max_workers=max(2, (jobs or 2))) as ex:
        fut = ex.submit(drc.check_cells, ok, run / "drc", f"{lab}_checks") if ok else None
        lv = dict(ex.map(lvs, ok))
        drc_res, drc_run = fut.result() if fut else ({}, None)
    rows = {}
    for name, r in built.items():
        if "error" in r:
            rows[name] = {"error": r["error"], "cpu_s": r.get("cpu_s")}
            continue
        rows[name] = {"drc": drc_res[name], "lvs": lv[name].match, "lvs_text": lv[name].text,
                      "sites": round(drawn_sites(r["gds"], name), 6), "optimum": r.get("min_sites", r["sites"]),
                      "extra": r.get("extra", 0),
                      "status": r["status"], "lower_bound": r["lower_bound"], "G": r["G"],
                      "place_s": r["place_s"], "route_s": r["route_s"], "metal2": r["metal2"],
                      "vias": r["vias"], "model": r.get("model", "?"), "cpu_s": r.get("cpu_s"),
                      "effort": r["route"].get("effort"),
                      "failed": r["route"].get("failed", [])}
    times = {"build_s": round(t_build, 1), "drc_s": round(drc_run.seconds, 1) if drc_run else 0,
             "check_s": round(time.time() - t1, 1)}
    return rows, times


def clean(row):
    return ("error" not in row and row["lvs"] and not any(row["drc"].values())
            and abs(row["sites"] - row["optimum"]) < 1e-6 and row["status"] == "OPTIMAL")


def report(results, path):
    """results: [(lab, rows, times)] -> one markdown file."""
    lines = ["# Reference cell widths", "",
             "Command: `.venv/bin/python -m olkeep.check lab1 lab2 lab3 lab4 lab5 lab6 --report` "
             "(`make lab1` ... builds and checks one lab). Times are wall seconds on the machine that "
             "ran it; a cached cell counts 0 in the build time.", "", MODELS_NOTE, ""]
    for lab, rows, times in results:
        lines += [f"## {lab}", "",
                  f"Stage wall times: build {times['build_s']} s, one kit DRC run for all cells in all "
                  f"arrangements {times['drc_s']} s, DRC+LVS stage {times['check_s']} s. "
                  f"Kit static neighbours (sites): {KIT_NEIGHBOUR.get(lab, '-')}.", "",
                  "| cell | sites | model | proven optimum of that model | placements tried before (model, sites, why) | "
                  "place s | route s | effort | cpu s | Metal2 shapes | DRC (all arrangements) | LVS |",
                  "|---|---|---|---|---|---|---|---|---|---|---|---|"]
        for name, r in rows.items():
            if "error" in r:
                lines.append(f"| {name} | - | - | - | not built: {r['error'][:400].replace('|', '/')} | | | | "
                             f"{r.get('cpu_s')} | | | |")
                continue
            d = "clean" if not any(r["drc"].values()) else "; ".join(
                f"{a}: {v}" for a, v in r["drc"].items() if v)
            tried = {}
            for m, w, why in r.get("failed", []):
                key = (m, w, "poly test" if why == "poly" else "proof UNKNOWN within its budget"
                       if w is None else "Metal2 router: no routing" if why.startswith("metal2:")
                       else "router: no routing")
                tried[key] = tried.get(key, 0) + 1
            tried_s = "; ".join(f"{m} {w}: {why} x{n}" for (m, w, why), n in tried.items()) or "-"
            lines.append(f"| {name} | {r['sites']:g} | {r['model']} | {r['optimum']} | {tried_s} | "
                         f"{r['place_s']} | {r['route_s']} | {r['effort']} | {r['cpu_s']} | {r['metal2']} | {d} | "
                         f"{'match' if r['lvs'] else 'MISMATCH'} |")
        lines.append("")
    Path(path).write_text("\n".join(lines))


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("labs", nargs="+")
    ap.add_argument("-j", "--jobs", type=int, default=None)
    ap.add_argument("--report", action="store_true")
    a = ap.parse_args(argv)
    results, ok = [], True
    for lab in a.labs:
        rows, times = check_lab(lab, a.jobs)
        results.append((lab, rows, times))
        for name, r in rows.items():
            ok &= clean(r)
            print(f"  {name}: {'OK' if clean(r) else 'FAIL'} "
                  f"{r.get('error') or ''}{'' if 'error' in r else str({k: r[k] for k in ('sites', 'optimum', 'lvs', 'route_s')})}"
                  f"{' widened by %d gate columns for routing' % r['extra'] if r.get('extra') else ''}"
                  f"{'' if 'error' in r or not any(r['drc'].values()) else ' DRC ' + str(r['drc'])}")
        print(f"[stage] {lab}: {times}")
    if a.report:
        report(results, ROOT / "reports" / "widths.md")
    raise SystemExit(0 if ok else 1)


if __name__ == "__main__":
    main()
