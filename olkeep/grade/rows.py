"""The check rows of a sheet, from the DRC, LVS, frame and extracted-bench results."""
import re

import klayout.db as db

from .. import template as T
from ..frame import expected_frame
from . import extracted as gx
from .sheet import ABUT_FRAME_KEYS, ARR_OF, EXTRACTED_TOLERANCE, POINTS, WIDTH_PENALTY_PER_SITE, _not_run, _row


def _drc_rows(res, c, drc_error):
    """Rows drc_alone / drc_abut_inv_1 / drc_abut_dfrbp_1 from {arr: {rule: n}}."""
    if c.frame_problem:
        return [_row(n, False, None, 0, "violations", c.frame_problem) for n in ARR_OF]
    if drc_error:
        return [_not_run(n, drc_error, 0, "violations") for n in ARR_OF]
    rows = []
    alone_bad = bool(res.get("alone"))
    exp = expected_frame(c.frame.get("SITES", 0))
    w = _width_um(c)
    exp["RAIL_X"] = ((0.0, round(w, 3)), (0.0, round(w, 3)))   # a wrong width is the width row's
    frame_bad = [f"{k} {c.frame.get(k)} (row frame: {exp[k]})" for k in ABUT_FRAME_KEYS
                 if c.frame.get(k) != exp[k]]
    for name, arrs in ARR_OF.items():
        count, parts = 0, []
        for a in arrs:
            rules = res.get(a, {})
            count += sum(rules.values())
            if rules:
                parts.append(f"{a}: " + ", ".join(f"{r} x{n}" for r, n in sorted(rules.items())))
        detail = "; ".join(parts) if parts else "clean"
        ok = count == 0
        if name != "drc_alone":
            if frame_bad:
                ok = False
                detail = ("frame edges differ from the row a neighbour expects: "
                          + "; ".join(frame_bad) + (" | DRC " + detail))
            if alone_bad and count:
                detail = "the cell is not clean alone | " + detail
        rows.append(_row(name, ok, count, 0, "violations", detail))
    return rows


def alone_rule_counts(detail):
    """{rule: count} from a drc_alone row's detail ("alone: LU.b x3, M1.b x1" or "clean")."""
    if "alone: " not in detail:
        return {}
    text = detail.split("alone: ", 1)[1].split(";")[0]
    return {r: int(n) for r, n in (p.rsplit(" x", 1) for p in text.split(", "))}


def _lvs_row(res, err):
    if err:
        return _not_run("lvs", err)
    if res.match:
        return _row("lvs", True, "match", "match", "", "netlists match the lab CDL")
    keep = []
    for l in res.text.splitlines():
        l = re.sub(r"^.*?(ERROR|WARNING)\s*:?\s*\|?\s*", r"\1: ", l.strip()) if re.search("ERROR|WARNING", l) else ""
        l = re.sub(r"\s*\|?\s*\d{2}-\w{3}-\d{4} [\d:]+\s*$", "", l).strip(" |")
        # the kit's logger prefix: "- 2026-12-16 08:34:41 +0000: Memory Usage (391856K) :"
        l = re.sub(r"-?\s*\d{4}-\d\d-\d\d [\d:]+ [+-]\d{4}: Memory Usage \(\d+K\)\s*:\s*", "", l).strip(" |:")
        l = re.sub(r"^(ERROR|WARNING):\s*(ERROR|WARNING)\s*:\s*", r"\1: ", l)
        if l and l not in keep and not l.endswith(":"):
            keep.append(l)
    return _row("lvs", False, "mismatch", "match", "",
                " | ".join(keep[:6])[:600] or "netlists don't match the lab CDL")


def _width_um(c):
    li = c.layout.find_layer(*T.LAYERS["prBoundary"])
    if li is None:
        return 0.0
    return db.Region(c.cell.begin_shapes_rec(li)).bbox().to_dtype(c.layout.dbu).width()


def _width_row(c, ref_sites):
    m = c.frame
    if m.get("PRBOUNDARY_LAYER") is None:
        return _row("width", False, None, ref_sites, "sites", "no prBoundary (189/4): width unknown")
    w_um = _width_um(c)
    sites = w_um / T.SITE
    whole = abs(sites - round(sites)) < 1e-6
    val = round(sites) if whole else round(sites, 3)
    if ref_sites is None:
        return _not_run("width", "reference cell not built", None, "sites")
    if not whole:
        return _row("width", False, val, ref_sites, "sites",
                    f"width {w_um:.3f} um is not a whole number of {T.SITE} um sites")
    extra = val - ref_sites
    if extra > 0:
        pts = max(0, POINTS["width"] - WIDTH_PENALTY_PER_SITE * extra)
        return _row("width", False, val, ref_sites, "sites",
                    f"{extra} site(s) wider than the proven optimum; -{WIDTH_PENALTY_PER_SITE} pts per site",
                    points=pts)
    if extra < 0:
        return _row("width", True, val, ref_sites, "sites",
                    f"{-extra} site(s) narrower than the placer's proven optimum (tell the staff)")
    return _row("width", True, val, ref_sites, "sites", "equals the proven optimum")


def _extracted_rows(got, ref, lvs_ok):
    """Rows delay .. run_150c from this cell's bench dicts and the reference's."""
    rows = []
    for name in gx.CHECKS:
        rm = ref.get(name, {}) if ref else {}
        refv = rm.get("value") if "error" not in rm else None
        unit = rm.get("unit", "")
        if not lvs_ok and name in gx.NEEDS_LVS:
            rows.append(_not_run(name, "LVS failed", refv, unit))
            continue
        m = got.get(name, {"error": "not run: not measured"})
        if "error" in m:
            rows.append(_not_run(name, m["error"], refv, m.get("unit", unit)))
            continue
        ok = m.get("pass")
        if ok is None and name in ("delay", "clock_energy"):
            if refv is None:
                why = rm.get("error", "the reference was not measured")
                rows.append(_not_run(name, f"no reference value ({why})", None, m.get("unit", unit)))
                continue
            ok = m["value"] <= refv * (1 + EXTRACTED_TOLERANCE)
        rows.append(_row(name, bool(ok), m.get("value"), refv, m.get("unit", unit),
                         m.get("detail", "")))
    return rows
