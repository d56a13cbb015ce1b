"""The grader: one score sheet per lab cell found in each student submission.

    python -m olkeep grade <lab> <submission>... [--out DIR]

Checks, in order (CHECK_ORDER); each is a row {name, pass, value, reference, unit, points,
max_points, detail}. pass is True/False, or None when the check did not run (detail says
"not run: <reason>"; no points, nothing guessed).

  input              the submission could be read (script sandbox, GDS limits, top cells); 0 pts
  drc_alone          kit run_drc.py --no_density on the cell alone
  drc_abut_inv_1     beside sg13g2_inv_1 left and right, three copies side by side, and in
                     rows mirrored about VDD and VSS; plus the frame edges a neighbour sees
                     (rails, NWell, pSD, height) against template.py
  drc_abut_dfrbp_1   the same with sg13g2_dfrbp_1
  lvs                kit run_lvs.py against the lab's hand-written CDL
  width              sites, against the reference's placer-proven optimum; wider loses points,
                     a width that is not a whole number of sites fails
  delay ... run_150c the extraction benches (grade_extracted.py), vs the reference cell

All cells of all submissions go into ONE kit DRC run (drc.check_cells); LVS runs in parallel.
"""
import hashlib
import json
import re
import shutil
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass
from pathlib import Path

import klayout.db as db

from . import drc, kit
from . import grade_extracted as gx
from . import template as T
from .frame import expected_frame, measure_cell
from .grade_sandbox import SCRIPT_TIMEOUT_S, SubmissionError, load
from .lab import load_lab

ROOT = Path(__file__).resolve().parents[1]
CHECK_ORDER = ("input", "drc_alone", "drc_abut_inv_1", "drc_abut_dfrbp_1", "lvs", "width",
               "delay", "clock_energy", "hold_ss_125", "setup_ff_m40", "run_150c")
POINTS = {"input": 0, "drc_alone": 15, "drc_abut_inv_1": 10, "drc_abut_dfrbp_1": 10, "lvs": 20,
          "width": 10, "delay": 10, "clock_energy": 5, "hold_ss_125": 10, "setup_ff_m40": 5,
          "run_150c": 5}
WIDTH_PENALTY_PER_SITE = 4          # points lost per site wider than the optimum
EXTRACTED_TOLERANCE = 0.10          # delay / clock energy may exceed the reference by 10 %
ARR_OF = {"drc_alone": ("alone",),
          "drc_abut_inv_1": ("inv_left", "inv_right", "self", "rows_vdd", "rows_vss"),
          "drc_abut_dfrbp_1": ("dff_left", "dff_right", "self", "rows_vdd", "rows_vss")}
# frame features a neighbouring cell sees at the shared edges (frame.measure_cell keys)
ABUT_FRAME_KEYS = ("HEIGHT", "PRBOUNDARY_ORIGIN", "RAIL_W", "RAIL_VSS", "RAIL_VDD", "RAIL_X",
                   "NWELL_TOP", "NWELL_BOTTOM_AT_EDGES", "NWELL_X_OVERHANG", "PSD_LOW",
                   "PSD_LOW_X_OVERHANG", "PSD_HIGH_TOP", "PSD_HIGH_BOTTOM_AT_EDGES",
                   "PSD_HIGH_X_OVERHANG")


class GradeError(RuntimeError):
    """The grader itself could not run (kit missing, unknown lab): exit code non-zero."""


@dataclass
class Row:
    name: str
    pass_: object = None
    value: object = None
    reference: object = None
    unit: str = ""
    points: float = 0
    max_points: float = 0
    detail: str = ""

    def as_json(self):
        d = asdict(self)
        d["pass"] = d.pop("pass_")
        return {k: d[k] for k in ("name", "pass", "value", "reference", "unit", "points",
                                  "max_points", "detail")}


def _row(name, ok, value=None, reference=None, unit="", detail="", points=None):
    mx = POINTS[name]
    if points is None:
        points = mx if ok else 0
    return Row(name, ok, value, reference, unit, points, mx, detail)


def _not_run(name, why, reference=None, unit=""):
    why = why if why.startswith("not run") else f"not run: {why}"
    return Row(name, None, None, reference, unit, 0, POINTS[name], why)


@dataclass
class Sheet:
    lab: str
    cell: object
    submission: str
    rows: list

    def as_json(self):
        return {"lab": self.lab, "cell": self.cell,
                "checks": [r.as_json() for r in self.rows],
                "total": round(sum(r.points for r in self.rows), 2),
                "max_total": sum(r.max_points for r in self.rows)}

    def row(self, name):
        return next(r for r in self.rows if r.name == name)

    def failed(self):
        return [r.name for r in self.rows if r.pass_ is False]


# ------------------------------------------------------------------ intake
@dataclass
class _Cell:
    sub_index: int
    name: str
    gds: Path          # the cell alone, flattened, under its own name
    drc_name: str      # unique name in the batch DRC GDS
    drc_gds: Path
    layout: object
    cell: object
    frame: dict
    frame_problem: str = ""


def _frame_problem(m):
    if m.get("PRBOUNDARY_LAYER") is None:
        return "no prBoundary (189/4): the cell cannot be placed in a row"
    if m.get("PRBOUNDARY_ORIGIN") != (0.0, 0.0):
        return f"prBoundary starts at {m.get('PRBOUNDARY_ORIGIN')}, not at the origin"
    if abs(m.get("HEIGHT", 0) - T.HEIGHT) > 1e-6:
        return f"prBoundary height {m.get('HEIGHT')} um, the row is {T.HEIGHT} um"
    return ""


def _write_alone(layout, cell, name, path):
    ly = db.Layout()
    ly.dbu = layout.dbu
    c = ly.create_cell(name)
    c.copy_tree(cell)
    c.flatten(-1, True)
    for t in [t for t in ly.top_cells() if t.cell_index() != c.cell_index()]:
        t.prune_cell()
    path.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(path))
    return ly, c


def _intake(i, sub, lab, work, script_timeout):
    """(input Row, [_Cell]) for one submission."""
    names = [c.name for c in lab.cells]
    kind = "script" if Path(sub).suffix == ".py" else "GDS"
    try:
        ly, notes = load(sub, work / "script", timeout_s=script_timeout)
        if abs(ly.dbu - T.DBU) > 1e-12:
            raise SubmissionError(f"database unit {ly.dbu} um, the kit uses {T.DBU} um")
        tops = [c for c in ly.top_cells()]
        if not tops:
            raise SubmissionError("GDS has no top cell")
        ours = [t for t in tops if t.name in names]
        other = [t.name for t in tops if t.name not in names]
        if not ours:
            if len(tops) == 1:
                raise SubmissionError(f"top cell '{tops[0].name}' is not a cell of {lab.name} "
                                      f"(expected one of: {', '.join(names)})")
            raise SubmissionError(f"{len(tops)} top cells ({', '.join(other[:5])}), none a cell of {lab.name}")
        if other:
            raise SubmissionError(f"{len(tops)} top cells ({', '.join(t.name for t in tops)}); "
                                  f"a submission holds only {lab.name} cells as top cells")
    except SubmissionError as e:
        return _row("input", False, kind, None, "", str(e)), []
    cells = []
    for t in ours:
        gds = work / t.name / f"{t.name}.gds"
        cly, c = _write_alone(ly, t, t.name, gds)
        dname = f"s{i}_{t.name}"
        dgds = work / t.name / f"{dname}.gds"
        _write_alone(ly, t, dname, dgds)
        m = measure_cell(cly, c)
        cells.append(_Cell(i, t.name, gds, dname, dgds, cly, c, m, _frame_problem(m)))
    detail = "; ".join(notes + [f"cells: {', '.join(c.name for c in cells)}"])
    return _row("input", True, kind, None, "", detail), cells


# ------------------------------------------------------------------ checks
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


def _lvs_row(res, err):
    if err:
        return _not_run("lvs", err)
    if res.match:
        return _row("lvs", True, "match", "match", "", "netlists match the lab CDL")
    keep = []
    for l in res.text.splitlines():
        l = re.sub(r"^.*?(ERROR|WARNING)\s*:?\s*\|?\s*", r"\1: ", l.strip()) if re.search("ERROR|WARNING", l) else ""
        l = re.sub(r"\s*\|?\s*\d{2}-\w{3}-\d{4} [\d:]+\s*$", "", l).strip(" |")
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


# ------------------------------------------------------------------ outputs
def _fmt(v):
    if v is None:
        return "-"
    if isinstance(v, float):
        return f"{v:.4g}"
    return str(v)


def sheet_md(s):
    j = s.as_json()
    out = [f"# {s.lab} / {s.cell or '(no cell)'}", "",
           f"Submission: `{Path(s.submission).name}`  ", f"Score: **{j['total']} / {j['max_total']}**", "",
           "| check | result | value | reference | unit | points | detail |",
           "|---|---|---|---|---|---|---|"]
    for r in s.rows:
        res = {True: "pass", False: "FAIL", None: "not run"}[r.pass_]
        det = str(r.detail).replace("|", "/").replace("\n", " ")
        out.append(f"| {r.name} | {res} | {_fmt(r.value)} | {_fmt(r.reference)} | {r.unit} | "
                   f"{_fmt(r.points)} / {r.max_points} | {det} |")
    return "\n".join(out) + "\n"


def _write(sheets, out):
    out.mkdir(parents=True, exist_ok=True)
    js = [s.as_json() for s in sheets]
    (out / "score.json").write_text(json.dumps(js[0] if len(js) == 1 else js, indent=1) + "\n")
    (out / "score.md").write_text("\n".join(sheet_md(s) for s in sheets))


# ------------------------------------------------------------------ driver
def grade(lab, submissions, out, jobs=2, script_timeout=SCRIPT_TIMEOUT_S, refs=None, png=True,
          corners="full"):
    """Grade submissions of a lab. Returns [(submission, out_dir, [Sheet])].

    corners: "full" runs every extracted row; "ci" only the typical 27 C and slow 125 C ones
    (setup_ff_m40 and run_150c then read "not run: corner outside CI, run by make all").

    One submission writes into `out`; several write into out/<name>/. refs: the result of
    build.build_lab(lab), if the caller already has it.
    """
    t0 = time.time()
    try:
        lb = load_lab(lab)
    except Exception as e:
        raise GradeError(f"lab {lab}: {e}")
    lcs = {c.name: c for c in lb.cells}
    out = Path(out)
    subs = [Path(s) for s in submissions]
    outs = [out] if len(subs) == 1 else _unique_dirs(out, subs)
    intake = []
    for i, (s, o) in enumerate(zip(subs, outs)):
        work = o / "work"
        if work.exists():
            shutil.rmtree(work)
        intake.append(_intake(i, s, lb, work, script_timeout))
    cells = [c for _, cs in intake for c in cs]
    if refs is None:
        refs = _references(lb, {c.name for c in cells}, jobs)

    drc_res, drc_err = {}, ""
    lvs_res = {}
    batch = [(str(c.drc_gds), c.drc_name) for c in cells if not c.frame_problem]

    def run_batch():
        try:
            return drc.check_cells(batch, out / "work_drc", top_name="grade_batch")[0], ""
        except drc.DrcAttributionError:
            # a violation between arrangements: run each cell on its own instead
            res = {}
            for g, n in batch:
                try:
                    res[n] = drc.check_cell(g, n, out / "work_drc" / n)
                except drc.DrcAttributionError as e:
                    res[n] = {"alone": {"attribution": 1}, "_error": str(e)[:200]}
            return res, ""
        except ValueError as e:    # arrange refused the layout (prBoundary, dbu)
            return {}, f"the DRC layout could not be built: {e}"

    def run_lvs(c):
        try:
            return kit.run_lvs(c.gds, lcs[c.name].cdl, c.name, c.gds.parent / "lvs"), ""
        except kit.KitError:
            raise
        except Exception as e:
            return None, f"LVS could not run: {type(e).__name__}: {str(e)[:150]}"

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
        fut_drc = ex.submit(run_batch) if batch else None
        fut_lvs = {id(c): ex.submit(run_lvs, c) for c in cells}
        if fut_drc:
            drc_res, drc_err = fut_drc.result()
        for c in cells:
            lvs_res[id(c)] = fut_lvs[id(c)].result()

    # every extracted bench of this grading (submitted cells and their references) in one
    # batch: one extraction per cell, then per corner one set of ngspice sessions
    entries, tags = [], {}
    for c in cells:
        lres, _ = lvs_res[id(c)]
        lvs_ok = bool(lres and lres.match)
        checks = gx.CHECKS if lvs_ok else tuple(ch for ch in gx.CHECKS if ch not in gx.NEEDS_LVS)
        h = hashlib.sha256(c.drc_gds.read_bytes()).hexdigest()[:10]
        tags[id(c)] = f"sub_{h}_{c.name}"
        entries.append((lcs[c.name], c.drc_gds, c.drc_name, tags[id(c)], checks))
    for name in dict.fromkeys(c.name for c in cells):
        ref = refs.get(name, {})
        if ref.get("gds") and "error" not in ref:
            entries.append((lcs[name], Path(ref["gds"]), name, f"ref_{name}", gx.CHECKS))
    uniq = list({e[3]: e for e in entries}.values())
    bench = gx.measure_all(lb.name, uniq, corners, jobs) if uniq else {}

    results = []
    for (inp, cs), s, o in zip(intake, subs, outs):
        sheets = []
        if not cs:
            rows = [inp] + [_not_run(n, "input rejected") for n in CHECK_ORDER[1:]]
            sheets.append(Sheet(lb.name, None, str(s), rows))
        for c in cs:
            ref = refs.get(c.name, {})
            ref_sites = ref.get("sites") if "error" not in ref else None
            rows = [inp] + _drc_rows(drc_res.get(c.drc_name, {}), c, drc_err)
            lres, lerr = lvs_res[id(c)]
            rows.append(_lvs_row(lres, lerr))
            rows.append(_width_row(c, ref_sites))
            rows += _extracted_rows(bench.get(tags[id(c)], {}), bench.get(f"ref_{c.name}", {}),
                                    bool(lres and lres.match))
            sheets.append(Sheet(lb.name, c.name, str(s), rows))
            if png:
                _png(c, ref, o / f"{c.name}.png", s)
        _write(sheets, o)
        results.append((s, o, sheets))
    if out.exists():
        (out / "grade_time_s.txt").write_text(f"{time.time() - t0:.1f}\n")
    return results


def _references(lb, names, jobs):
    """Build (cached) only the reference cells the submissions hold."""
    from concurrent.futures import ProcessPoolExecutor
    from .build import CELLS, _one
    todo = [(c.name, str(c.cdl), str(c.sizing)) for c in lb.cells if c.name in names]
    if not todo:
        return {}
    CELLS.mkdir(parents=True, exist_ok=True)
    if len(todo) == 1 or jobs <= 1:
        return {t[0]: _one(t) for t in todo}
    with ProcessPoolExecutor(max_workers=min(jobs, len(todo))) as ex:
        return {r["cell"]: r for r in ex.map(_one, todo)}


def _png(c, ref, path, sub):
    from .grade_png import draw_pair
    rly = rc = None
    if ref.get("gds") and Path(ref["gds"]).exists():
        rly = db.Layout()
        rly.read(ref["gds"])
        rc = rly.cell(c.name)
    draw_pair(c.layout, c.cell, rly, rc, path, f"submitted: {Path(sub).name} ({c.name})",
              f"reference: {c.name}")


def _unique_dirs(out, subs):
    seen, dirs = {}, []
    for s in subs:
        base = s.parent.name if s.stem in ("submission", "out") else s.stem
        n = seen.get(base, 0)
        seen[base] = n + 1
        dirs.append(out / (base if n == 0 else f"{base}_{n}"))
    return dirs
