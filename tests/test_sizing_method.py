"""The sizing script (olkeep/sizing_method.py): it classifies devices by role, rewrites only
the W=/ng= values of a CDL's device cards, and every lab 1/2 sheet agrees with its CDL."""
import re
import shutil

import pytest

from olkeep import sizing_method as sm
from olkeep.bench import size as sz
from olkeep.bench.domino import classify, parse_function
from olkeep.lab import load_cell, load_lab
from olkeep.template import N_W_MAX, P_W_MAX

CELLS = [(lab, c.name) for lab in ("lab1", "lab2") for c in load_lab(lab).cells]
DEPTH = {"buf": 1, "and2": 2, "and3": 3, "or2": 1, "or4": 1, "ao22": 2}


def _cell(lab, name):
    lb = load_lab(lab)
    cell = load_cell(lb, name)
    return cell, classify(cell, parse_function(lb.cell(name).params["function"], cell.pins)).outputs


@pytest.mark.parametrize("lab,name", CELLS, ids=[n for _, n in CELLS])
def test_roles_and_depth(lab, name):
    cell, outs = _cell(lab, name)
    rl = sz.roles(cell, outs)
    assert sorted(set(rl.values()) - {"keeper", "foot"}) == ["data", "nx", "pc", "px"]
    assert ("keeper" in rl.values()) == load_lab(lab).cell(name).params["keeper"]
    assert ("foot" in rl.values()) == (lab == "lab1")
    assert sm.series_depth(cell, outs) == DEPTH[name.split("_")[2]]


@pytest.mark.parametrize("lab,name", CELLS, ids=[n for _, n in CELLS])
def test_sheet_and_cdl_agree_within_the_row(lab, name):
    """The sheet the script wrote is the CDL's (apply_sizing refuses a disagreement), each
    finger fits one row and L is 0.13 only."""
    cell, _ = _cell(lab, name)
    for d in cell.devices:
        per = d.w / d.fingers
        assert per <= (N_W_MAX if d.kind == "nmos" else P_W_MAX) + 1e-6, (d.name, per)
        assert d.l == pytest.approx(0.13)
    assert sm.sized_devices(lab, name, {}) == {d.name: (d.kind, d.w, d.fingers) for d in cell.devices}


def test_rewrite_touches_only_w_and_ng(tmp_path):
    """Resize and2_k's data stack to 2 fingers and its output PMOS to 3 on a copy: every
    character outside the W=/ng= values is kept, and the sheet written beside it agrees."""
    lab = load_lab("lab1")
    d = tmp_path / "lab1"
    shutil.copytree(lab.path, d)
    name = "olk_dom_and2_k"
    before = (d / f"{name}.cdl").read_text()
    sm.write_cell(d, name, {"data": 1.4, "px": 3.18})
    after = (d / f"{name}.cdl").read_text()
    strip = lambda t: re.sub(r"\s*\bng=\d+", "", re.sub(r"\bW=\S+", "W=", t, flags=re.I), flags=re.I)
    assert strip(before) == strip(after)
    cell = load_cell(d, name)      # refuses a sheet that disagrees with its CDL
    assert cell.device("N1").w == pytest.approx(1.4) and cell.device("N1").fingers == 2
    assert cell.device("PX").w == pytest.approx(3.18) and cell.device("PX").fingers == 3
    assert "MN1 dyn A n1 VSS sg13_lv_nmos W=1.40u L=0.13u ng=2" in after


def test_le_plan_orders_the_families():
    """Logical effort: a deeper stack has more effort; the footless gate less than footed."""
    g = [sm.le_plan(n, True, 8)[0] for n in (1, 2, 3)]
    assert g[0] < g[1] < g[2]
    assert sm.le_plan(2, False, 8)[0] < sm.le_plan(2, True, 8)[0]


PICKED = [(lab, n) for lab, cells in sm.V2_PICKS.items() for n in cells]


@pytest.mark.parametrize("lab,name", PICKED, ids=[n for _, n in PICKED])
def test_sheets_carry_step5(lab, name):
    """Each picked sheet is what `--apply` writes: V2_PICKS over it changes no device (a sheet
    edited by hand away from the recorded choice, or a pick never applied, fails here)."""
    assert (lab, name) in CELLS
    assert sm.sized_devices(lab, name, sm.V2_PICKS[lab][name]) == sm.sized_devices(lab, name, {})
