"""The grader on the later labs as their cells land: lab 2 (footless domino, the domino
bench) and lab 4 (C2MOS latch, TSPC flip-flop: the flop bench, olkeep.bench.flop_grade).

Each lab's cases are graded in one grade() call at the CI corners (typical 27 C, slow 125 C);
every case fails exactly the checks its expect.json names, and a reference gets full marks on
every check that ran, with the extracted rows measured (not skipped).
"""
import json
import os
from pathlib import Path

import pytest

from olkeep import grade as G
from olkeep.bench.extracted import OUTSIDE_CI
from gradecases import case_names, make_cases, reference_cells

ROOT = Path(__file__).resolve().parents[1]
LABS = ("lab2", "lab4")
CASES = {lab: ROOT / "tests" / "cases" / lab for lab in LABS}
NAMES = {lab: case_names(CASES[lab]) for lab in LABS}
PARAMS = [(lab, n) for lab in LABS for n in NAMES[lab]]


@pytest.fixture(scope="module")
def graded():
    out = {}
    for lab in LABS:
        exp = {n: json.loads((CASES[lab] / n / "expect.json").read_text()) for n in NAMES[lab]}
        refs = reference_cells(lab, {e["cell"] for e in exp.values()})
        o = ROOT / "build" / "test_grade" / lab
        subs = make_cases(CASES[lab], NAMES[lab], refs, o)
        res = G.grade(lab, [subs[n] for n in NAMES[lab]], o / "sheets",
                      jobs=int(os.environ.get("OLKEEP_JOBS", "2")), refs=refs, corners="ci")
        out[lab] = dict(zip(NAMES[lab], res))
    return out


def test_each_lab_has_a_reference_per_cell():
    from olkeep.lab import load_lab
    for lab in LABS:
        cells = {json.loads((CASES[lab] / n / "expect.json").read_text())["cell"]
                 for n in NAMES[lab] if n.startswith("reference")}
        assert cells == {c.name for c in load_lab(lab).cells}, lab


@pytest.mark.parametrize("lab,name", PARAMS)
def test_case(graded, lab, name):
    exp = json.loads((CASES[lab] / name / "expect.json").read_text())
    sub, out, sheets = graded[lab][name]
    assert len(sheets) == 1
    s = sheets[0]
    j = json.loads((out / "score.json").read_text())
    assert j == s.as_json() and j["cell"] == exp["cell"]
    assert [c["name"] for c in j["checks"]] == list(G.CHECK_ORDER)
    for c in j["checks"]:
        assert "Traceback" not in str(c["detail"])
        if c["pass"] is None:
            assert c["detail"].startswith("not run:") and c["points"] == 0
        if c["pass"] is False:
            assert c["detail"], f"{c['name']} failed without a reason"
    failed, want = set(s.failed()), set(exp["fail"])
    assert failed == want, {c["name"]: c["detail"] for c in j["checks"] if c["name"] in failed ^ want}
    for n in ("setup_ff_m40", "run_150c"):
        assert s.row(n).pass_ is None and s.row(n).detail in (OUTSIDE_CI, "not run: LVS failed")
    assert (out / f"{exp['cell']}.png").stat().st_size > 10_000
    if not want:
        assert all(c["points"] == c["max_points"] for c in j["checks"] if c["pass"] is not None)
        for n in ("delay", "clock_energy", "hold_ss_125"):
            r = s.row(n)
            assert r.pass_ is True and r.value is not None and r.value == r.reference, r
