"""Schematic truth tables of every domino cell (labs 1-3), one ngspice run per cell."""
import shutil

import pytest

from olkeep.bench.domino import domino_labs, simulate_cell
from olkeep.bench.domino import classify, hold_time_ns, parse_function
from olkeep.lab import load_cell, load_lab

CELLS = [(lb, lc) for lb in domino_labs() for lc in lb.cells]


def test_all_fifteen_domino_cells_present():
    assert len(CELLS) == 15


@pytest.mark.parametrize("lb,lc", CELLS, ids=[lc.name for _, lc in CELLS])
def test_truth_table(lb, lc):
    cell = load_cell(lb, lc.name)
    pins = classify(cell, parse_function(lc.params["function"], cell.pins))
    r = simulate_cell(lb, lc)
    assert r.vectors == 2 ** len(pins.base)
    assert r.ok, r.failures
    assert 20 < r.eval_ps < 400, r.eval_ps      # a real evaluate edge was measured


def test_bypassed_foot_is_caught(tmp_path):
    """A damaged AND2 whose stack skips the foot fights its precharge: X must fail the check."""
    lab = load_lab("lab1")
    d = tmp_path / "lab1"
    shutil.copytree(lab.path, d)
    cdl = d / "olk_dom_and2_k.cdl"
    text = cdl.read_text()
    assert "MN2 n1 B foot" in text
    cdl.write_text(text.replace("MN2 n1 B foot", "MN2 n1 B VSS"))
    dam = load_lab(d)
    r = simulate_cell(dam, dam.cell("olk_dom_and2_k"))
    assert any("not precharged low" in f for f in r.failures), r.failures


HOLD = [(lb, lc) for lb, lc in CELLS]


@pytest.mark.parametrize("lb,lc", HOLD, ids=[lc.name for _, lc in HOLD])
def test_hold_at_slow_125C(lb, lc):
    """dyn holds above the output inverter's switching point for half the stated low-clock
    period (the evaluate phase) at mos_ss 125 C with input_noise_mV on every input."""
    period = lc.params["low_clock_period_ns"]
    t = hold_time_ns(lb, lc, tmax=period / 2 * 1e-9 * 1.05)
    assert t is None or t > period / 2, (lc.name, t, period)


@pytest.mark.parametrize("name", [lc.name for _, lc in CELLS if lc.name.endswith("_k")])
def test_no_keeper_twin_fails_keeper_period(name):
    lb = load_lab("lab1")
    period = lb.cell(name).params["low_clock_period_ns"]
    twin = lb.cell(name[:-2] + "_nk")
    t = hold_time_ns(lb, twin, tmax=period / 2 * 1e-9)
    assert t is not None and t < period / 2, (twin.name, t)


def test_data_arc_and_pin_charge_on_schematic():
    """The extracted bench's data arcs and pin charge, on schematic netlists (fast deck):
    a wider data stack takes more charge at its pins and evaluates from data faster; the
    kit counterpart's pins take a plausible charge (0.64 N + 0.84 P: 2-4 fF)."""
    from olkeep.bench import extracted as ex
    from olkeep.bench import size as sz
    from olkeep.bench.versus import KIT_FUNCTION
    lb = load_lab("lab1")
    lc = lb.cell("olk_dom_and2_k")
    vs = sz.variants("lab1", lc.name, {"data": [0.6, 1.2]})
    kit = ex.Item("sg13g2_and2_1:schematic", "sg13g2_and2_1", ex.kit_schematic_netlist("sg13g2_and2_1"),
                  dict(lc.params), "", function=KIT_FUNCTION["sg13g2_and2_1"])
    (narrow, wide, k) = sz.run_part([vs[0][1], vs[1][1], kit], "mos_tt", 27, "edges", "test_data_arc")
    assert narrow.ok and wide.ok, (narrow.failures, wide.failures)
    assert narrow.cin_fF < wide.cin_fF and wide.data_ps < narrow.data_ps
    assert {narrow.data_arc.split()[0], wide.data_arc.split()[0]} <= {"A", "B"}
    assert 2 < k.cin_fF < 4 and k.eval_ps > 50, (k.cin_fF, k.eval_ps)
