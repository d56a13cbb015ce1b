"""`python -m olkeep.block`: the comparator block through ORFS, then DRC and LVS of its GDS.

    python -m olkeep.block [--variant control|olkeep ...] [--upto STAGE] [--no-check]

control: every lab cell replaced by its kit equivalent (proves the flow, merge, DRC, LVS).
olkeep:  every lab cell that built and has LEF/Liberty views; the others replaced, and named.
reach:   a timing-blind probe while Liberty is missing: every lab cell built in this tree,
         with a LEF written for it now by olkeep.views.lef, no Liberty (no timing; flip-flop
         clocks are no CTS sinks), to global route unless --upto says otherwise: can the
         router reach the cells' pins?
Everything goes to build/block/<variant>/ (summary.json, logs/<stage>.log, work/ for ORFS).
"""
import argparse
import json
import re
import sys
import time

from .. import kit
from ..gen import BUILD
from . import check as C
from . import config, design, netlist, pins, placed, sim, views
from .run import STAGES, run_flow

OUT = BUILD / "block"


def _models(used_lab_cells):
    models = kit.stdcell_verilog()
    if used_lab_cells:
        own = views.LIB / "olkeep.v"
        if not own.exists():
            return None
        models.append(own)
    return models


def _views(variant, d, wanted):
    """(Views, {missing cell: why}) for a variant."""
    if variant == "control":
        return config.Views(), {}
    if variant == "reach":          # a LEF written now for the cells built now
        views.fresh_lef(d / "lib")
        return views.available(wanted, lib=d / "lib", need_liberty=False)
    return views.available(wanted)


def _function(variant, netlist_v, cells, d, log):
    if variant == "reach":
        return "not run: reach probe"
    models = _models(cells)
    if models is None:
        return "not run: lib/olkeep.v missing"
    r = sim.run(netlist_v, models, d / "sim")
    log(f"[stage] block {variant} function (Icarus): {r.seconds:.1f} s, "
        f"{r.good} vectors right, {r.bad} wrong")
    return {"good": r.good, "bad": r.bad}


def _unreachable(s, d, insts, cells, log):
    s["unreachable"] = [p.__dict__ for p in pins.unreachable(d / "logs", insts)]
    for p in s["unreachable"]:
        log(f"  unreachable: {p['cell']} {p['pin']} ({p['inst']}): {p['why']}")
    # the router stops at the first pin it cannot reach in each instance (a lower bound);
    # access.py's on-track measure is stricter than the router, which also tries off-track
    # points (an upper bound)
    s["no_access"] = pins.cell_access(cells)
    for cell, bad in s["no_access"].items():
        log(f"  {cell}: pins without an on-track Via1 access point: {', '.join(bad) or 'none'}")


def _check(s, fr, d, cells, variant, log):
    cr = C.check(fr.results, d / "check", cells, variant, log)
    s["drc"] = {"clean": cr.drc.clean, "count": cr.drc.count(),
                "rules": {k: len(x) for k, x in cr.drc.violations.items()},
                "seconds": round(cr.drc.seconds, 1)}
    s["lvs"] = {"match": cr.lvs.match, "seconds": round(cr.lvs.seconds, 1)}
    if not cr.lvs.match:
        log(cr.lvs.text[-3000:])


def _kept(fr, insts):
    """{instance: still in 6_final.v} for the glue that must survive (CTS may clone it: clkd_0_38)."""
    final_v = fr.results / "6_final.v"
    if not final_v.exists():
        return {}
    text = final_v.read_text()
    return {i.name: bool(re.search(rf"\b{i.name}(_\d+)?\b", text)) for i in insts if i.name in design.KEEP}


def _save(s, d, t0, log):
    s["wall_s"] = round(time.time() - t0, 1)
    (d / "summary.json").write_text(json.dumps(s, indent=1))
    log(f"[block] {s['variant']}: {s['wall_s']} s wall -> {d / 'summary.json'}")
    return s


def run_variant(variant, upto="finish", do_check=True, log=print):
    """Netlist, function check, ORFS up to `upto`, then DRC/LVS or the unreachable pins."""
    d, t0 = OUT / variant, time.time()
    d.mkdir(parents=True, exist_ok=True)
    wanted = design.lab_cells_used(design.comparator()[0])
    v, missing = _views(variant, d, wanted)
    s = {"variant": variant, "lab_cells": len(wanted), "used": v.cells, "missing": missing,
         "flow_ok": False, "flow_last": None}
    for cell, why in missing.items():
        log(f"  {cell}: replaced by its kit equivalent ({why})")
    if variant != "control" and not v.cells:    # it would be the control design again
        log(f"[block] {variant}: no lab cell is available; flow not run")
        return _save(s, d, t0, log)
    netlist_v = d / f"{design.TOP}.v"
    insts = netlist.write(netlist_v, v.cells)
    s["instances"] = len(insts)
    log(f"[block] {variant}: {len(insts)} instances, {len(v.cells)} of {len(wanted)} lab cells")
    s["function"] = _function(variant, netlist_v, v.cells, d, log)
    fr = run_flow(d, config.write(d, netlist_v, v), upto, log)
    s.update(stages={k: round(x, 1) for k, x in fr.stages.items()}, flow_ok=fr.ok,
             flow_last=fr.last, kept=_kept(fr, insts))
    if not fr.ok:
        _unreachable(s, d, insts, v.cells, log)
        if (fr.results / "4_cts.odb").exists() and fr.last in ("grt", "route"):
            r = placed.placed_drc(d, d / "config.mk", fr.results, v, log)
            s["placed_drc"] = {"clean": r.clean, "count": r.count(),
                               "rules": {k: len(x) for k, x in r.violations.items()}}
    elif upto == "finish" and do_check:
        _check(s, fr, d, v.cells, variant, log)
    return _save(s, d, t0, log)


def passed(s, upto="finish"):
    ok = s["flow_ok"] and not (isinstance(s.get("function"), dict) and s["function"]["bad"])
    ok = ok and all(s.get("kept", {}).values())
    if upto == "finish" and "drc" in s:
        ok = ok and s["drc"]["clean"] and s["lvs"]["match"]
    return ok


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--variant", nargs="+", default=["control", "olkeep"],
                    choices=["control", "olkeep", "reach"])
    ap.add_argument("--upto", default=None, choices=STAGES, help="default: finish (reach: grt)")
    ap.add_argument("--no-check", action="store_true")
    a = ap.parse_args(argv)
    res = []
    for v in a.variant:
        upto = a.upto or ("grt" if v == "reach" else "finish")
        res.append(passed(run_variant(v, upto, not a.no_check), upto))
    return 0 if all(res) else 1


if __name__ == "__main__":
    sys.exit(main())
