"""The grader on every lab1 case: each fails exactly the checks its expect.json names.

All cases are graded in ONE grade() call: one kit DRC run for every cell's arrangements,
LVS in parallel, the extracted benches in one batch. expect.json: {"fail": [...], "reason": "..."}.

CI corner policy (MISSION.md: CI runs typical, plus slow at 125 C): the cases are graded with
corners="ci", so delay / clock_energy (mos_tt 27 C) and hold_ss_125 (mos_ss 125 C) run here,
and setup_ff_m40 / run_150c must say "not run: corner outside CI, run by make all" (they are
asserted by `make all`, which grades every reference at every corner and exits non-zero on a
failed check).
"""
import json
import os
from pathlib import Path

import pytest

from olkeep import grade as G
from olkeep.grade import extracted as gx
from olkeep.bench.extracted import OUTSIDE_CI
from gradecases import case_names, make_cases, reference_cells

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "lab1"
OUT = ROOT / "build" / "test_grade"
SCRIPT_TIMEOUT = 15.0
NAMES = case_names(CASES)
REF_CELLS = ("olk_dom_buf_k", "olk_dom_and2_k", "olk_dom_and3_k")   # the cells the cases damage


@pytest.fixture(scope="module")
def graded():
    refs = reference_cells("lab1", REF_CELLS)
    subs = make_cases(CASES, NAMES, refs, OUT)
    escape = OUT / "escaped_by_student.txt"
    escape.unlink(missing_ok=True)
    res = G.grade("lab1", [subs[n] for n in NAMES], OUT / "sheets",
                  jobs=int(os.environ.get("OLKEEP_JOBS", "2")), script_timeout=SCRIPT_TIMEOUT,
                  refs=refs, corners="ci")
    return {n: r for n, r in zip(NAMES, res)}, refs


def test_every_case_has_a_generator():
    assert len(NAMES) == 23   # 1 reference + 3 course copies + 12 common faults + 7 bad inputs
    for d in CASES.iterdir():
        if d.is_dir() and d.name != "__pycache__":
            assert (d / "expect.json").is_file() and (d / "case.py").is_file(), d


@pytest.mark.parametrize("name", NAMES)
def test_case(graded, name):
    res, refs = graded
    exp = json.loads((CASES / name / "expect.json").read_text())
    sub, out, sheets = res[name]
    assert len(sheets) == 1
    s = sheets[0]
    j = json.loads((out / "score.json").read_text())
    assert j == s.as_json()
    assert set(j) == {"lab", "cell", "checks", "total", "max_total"}
    assert [c["name"] for c in j["checks"]] == list(G.CHECK_ORDER)
    for c in j["checks"]:
        assert set(c) == {"name", "pass", "value", "reference", "unit", "points", "max_points", "detail"}
        assert "Traceback" not in str(c["detail"])
        if c["pass"] is None:
            assert c["detail"].startswith("not run:") and c["points"] == 0
        if c["pass"] is False:
            assert c["detail"], f"{c['name']} failed without a reason"
    md = (out / "score.md").read_text()
    assert "Traceback" not in md
    assert gx.provider()[0] is not None, gx.provider()[1]
    failed = set(s.failed())
    want = set(exp["fail"])
    assert failed == want, {c["name"]: c["detail"] for c in j["checks"] if c["name"] in failed ^ want}
    if j["cell"]:
        for n in ("setup_ff_m40", "run_150c"):
            assert s.row(n).pass_ is None and s.row(n).detail in (OUTSIDE_CI, "not run: LVS failed")
    if exp.get("cell"):
        assert j["cell"] == exp["cell"]
        assert (out / f"{exp['cell']}.png").stat().st_size > 10_000
    if not exp["fail"]:
        # the reference: full marks on every check that ran, and every CI check ran
        assert all(c["points"] == c["max_points"] for c in j["checks"] if c["pass"] is not None)
        for n in ("delay", "clock_energy", "hold_ss_125"):
            assert s.row(n).pass_ is True and s.row(n).value == s.row(n).reference, s.row(n)
    for key, text in exp.get("detail", {}).items():
        assert text in s.row(key).detail, s.row(key).detail


def test_width_loses_points(graded):
    res, refs = graded
    s = res["diffusion_break"][2][0]
    w = s.row("width")
    assert w.value == refs["olk_dom_buf_k"]["sites"] + 1 and 0 < w.points < w.max_points


def test_nothing_escaped(graded):
    assert not (OUT / "escaped_by_student.txt").exists()
    assert not (OUT / "sheets" / "escaped_by_student.txt").exists()


def test_keeper_drain_fails_hold_for_real(graded):
    """Measured, not assumed: the damaged copy's dyn ends below VM, the reference's above."""
    res, _ = graded
    s = res["keeper_drain_open"][2][0]
    h = s.row("hold_ss_125")
    assert h.pass_ is False and h.value < 0 < h.reference, h
    assert "mos_ss 125 C" in h.detail


def test_extracted_rows_at_ci_corners(graded):
    res, _ = graded
    s = res["diffusion_break"][2][0]       # LVS-clean, one site wider: benches run
    for n in ("delay", "clock_energy", "hold_ss_125"):
        assert s.row(n).pass_ is not None and s.row(n).value is not None, s.row(n)


def test_lvs_failure_blocks_extracted_rows(graded):
    res, _ = graded
    s = res["and3_clk_swap"][2][0]
    assert s.row("lvs").pass_ is False
    for n in gx.NEEDS_LVS:
        assert s.row(n).detail == "not run: LVS failed"


@pytest.mark.parametrize("name", ["psd_removed", "missing_well_tie", "reference"])
def test_drc_alone_equals_the_kit_on_the_cell_by_itself(graded, name):
    """The drc_alone row is the kit's own verdict on the cell run by itself, rule by rule."""
    res, _ = graded
    sub, out, sheets = res[name]
    ours, kit = G.drc_alone_vs_kit(sheets[0], out, OUT / "kit_alone" / name)
    assert ours == kit


def test_verilog_match_row(graded):
    """The extracted cell against our Verilog model (lib/olkeep.v): the reference matches, a
    copy computing another function (CLK and C swapped on the footed AND3) does not."""
    res, _ = graded
    ref = res["reference"][2][0].row("verilog_match")
    assert ref.pass_ is True and "samples equal" in ref.detail, ref
    bad = res["and3_clk_swap"][2][0].row("verilog_match")
    assert bad.pass_ is False and "samples differ" in bad.detail, bad
