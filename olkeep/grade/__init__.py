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
  delay ... run_150c the extraction benches (grade/extracted.py), vs the reference cell
  verilog_match      the extracted cell against our Verilog model (grade/vmatch.py, typ)

All cells of all submissions go into ONE kit DRC run (drc.check_cells); LVS runs in parallel.
"""
import hashlib
import shutil
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as db

from .. import drc, kit
from ..lab import load_lab
from . import extracted as gx
from .intake import _intake
from .rows import alone_rule_counts, _drc_rows, _extracted_rows, _lvs_row, _width_row
from .sandbox import SCRIPT_TIMEOUT_S
from .vmatch import verilog_row
from .sheet import CHECK_ORDER, POINTS, Row, Sheet, _not_run, _write, sheet_md  # noqa: F401

ROOT = Path(__file__).resolve().parents[2]


class GradeError(RuntimeError):
    """The grader itself could not run (kit missing, unknown lab): exit code non-zero."""


def grade(lab, submissions, out, jobs=2, script_timeout=SCRIPT_TIMEOUT_S, refs=None, png=True,
          corners="full"):
    """Grade submissions of a lab. Returns [(submission, out_dir, [Sheet])].

    corners: "full" runs every extracted row; "ci" only the typical 27 C and slow 125 C ones
    (setup_ff_m40 and run_150c then read "not run: corner outside CI, run by make all").

    One submission writes into `out`; several write into out/<name>/. refs: the result of
    build.build_lab(lab), if the caller already has it.
    """
    stage = _Stages()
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
    stage("intake")
    (drc_res, drc_err), lvs_res = _drc_and_lvs(cells, lcs, out, jobs)
    stage("drc+lvs")
    bench, tags = _benches(lb, cells, lvs_res, refs, lcs, corners, jobs)
    stage("benches")
    with ThreadPoolExecutor(max(1, jobs)) as ex:
        vrows = dict(zip([id(c) for c in cells], ex.map(lambda c: verilog_row(lb.name, c, tags[id(c)]), cells)))
    stage("verilog_match")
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
            rows.append(vrows[id(c)])
            sheets.append(Sheet(lb.name, c.name, str(s), rows))
            if png:
                _png(c, ref, o / f"{c.name}.png", s)
        _write(sheets, o)
        results.append((s, o, sheets))
    stage("sheets")
    print(f"[stage] grade {lb.name} ({len(cells)} cells): {stage.summary()}")
    if out.exists():
        (out / "grade_time_s.txt").write_text(f"{stage.total():.1f}\n{stage.summary()}\n")
    return results


class _Stages:
    """Wall time of each grading stage (printed, and kept beside the sheets)."""

    def __init__(self):
        self.t0 = self.t = time.time()
        self.parts = []

    def __call__(self, name):
        now = time.time()
        self.parts.append((name, now - self.t))
        self.t = now

    def total(self):
        return time.time() - self.t0

    def summary(self):
        return ", ".join(f"{n} {s:.1f} s" for n, s in self.parts) + f" (total {self.total():.1f} s)"


def _drc_and_lvs(cells, lcs, out, jobs):
    """((drc {name: {arr: {rule: n}}}, drc error), {id(cell): (LvsResult, error)}): one kit
    DRC run for every cell's arrangements, LVS beside it in parallel."""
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
        drc_out = fut_drc.result() if fut_drc else ({}, "")
        return drc_out, {id(c): fut_lvs[id(c)].result() for c in cells}


def _benches(lb, cells, lvs_res, refs, lcs, corners, jobs):
    """({tag: {check: dict}}, {id(cell): tag}): every extracted bench of this grading
    (submitted cells and their references) in one batch: one extraction per layout, then per
    corner one set of ngspice sessions."""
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
    return (gx.measure_all(lb.name, uniq, corners, jobs) if uniq else {}), tags


def drc_alone_vs_kit(sheet, out, run_dir):
    """({rule: n} of the sheet's drc_alone row, {rule: n} of the kit's run_drc.py on the
    graded cell by itself): the row must be the kit's own verdict on the cell alone."""
    gds = Path(out) / "work" / sheet.cell / f"{sheet.cell}.gds"
    res = kit.run_drc(gds, sheet.cell, run_dir)
    return alone_rule_counts(sheet.row("drc_alone").detail), {r: len(v) for r, v in res.violations.items()}


def _references(lb, names, jobs):
    """Build (cached) only the reference cells the submissions hold."""
    from concurrent.futures import ProcessPoolExecutor
    from ..build import CELLS, _one
    todo = [(c.name, str(c.cdl), str(c.sizing)) for c in lb.cells if c.name in names]
    if not todo:
        return {}
    CELLS.mkdir(parents=True, exist_ok=True)
    if len(todo) == 1 or jobs <= 1:
        return {t[0]: _one(t) for t in todo}
    with ProcessPoolExecutor(max_workers=min(jobs, len(todo))) as ex:
        return {r["cell"]: r for r in ex.map(_one, todo)}


def _png(c, ref, path, sub):
    from .png import draw_pair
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
