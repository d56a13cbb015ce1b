"""Lab inputs: malformed CDL/sizing files are refused with file and line; every lab parses."""
import re
from pathlib import Path

import pytest

from olkeep.cdl import parse_cdl
from olkeep.lab import all_labs, load_cell, load_lab
from olkeep.netlist import InputError
from olkeep.sizing import apply_sizing

BAD = Path(__file__).parent / "cases" / "malformed"

# file -> (line the fault is on, words the message must hold)
CDL_CASES = {
    "unknown_model.cdl": (3, "unknown device model"),
    "field_count.cdl": (3, "fields"),
    "missing_ends.cdl": (1, "missing .ENDS"),
    "duplicate_device.cdl": (4, "duplicate device"),
    "missing_pin.cdl": (1, "missing pin: B"),
    "no_vss.cdl": (1, "required pin VSS"),
    "narrow_w.cdl": (6, "below the model minimum"),
    "long_l.cdl": (3, "L=0.18"),
    "wrong_bulk.cdl": (5, "bulk must be VDD"),
}
CSV_CASES = {   # (cdl, line, words)
    "extra_row.csv": ("good.cdl", 7, "N9, which is not in"),
    "missing_row.csv": ("good.cdl", 1, "N2"),
    "type_mismatch.csv": ("good.cdl", 4, "type pmos but the CDL device is nmos"),
    "narrow_w.csv": ("good.cdl", 6, "below the model minimum"),
    "long_l.csv": ("good.cdl", 6, "L=0.26"),
    "zero_fingers.csv": ("good.cdl", 5, "fingers must be"),
    "w_disagrees.csv": ("good.cdl", 3, "disagrees with the CDL"),
    "finger_too_narrow.csv": ("good.cdl", 3, "per finger, below"),
    "finger_too_wide.csv": ("wide.cdl", 5, "per finger exceeds"),
}


def _check(err, path, line, words):
    assert err.path == str(path) and err.line == line, str(err)
    assert str(err).startswith(f"{path}:{line}:")
    assert words in err.msg, err.msg


def test_baseline_is_clean():
    cell = apply_sizing(parse_cdl(BAD / "good.cdl"), BAD / "good.csv")
    assert len(cell.devices) == 5 and cell.device("P2").w == pytest.approx(1.06)


@pytest.mark.parametrize("name", sorted(CDL_CASES))
def test_bad_cdl_refused(name):
    line, words = CDL_CASES[name]
    with pytest.raises(InputError) as e:
        parse_cdl(BAD / name)
    _check(e.value, BAD / name, line, words)


@pytest.mark.parametrize("name", sorted(CSV_CASES))
def test_bad_sizing_refused(name):
    cdl, line, words = CSV_CASES[name]
    cell = parse_cdl(BAD / cdl)
    with pytest.raises(InputError) as e:
        apply_sizing(cell, BAD / name)
    _check(e.value, BAD / name, line, words)


def test_continuation_and_units(tmp_path):
    p = tmp_path / "c.cdl"
    p.write_text("* c\n.subckt c Y A VDD VSS\nmn1 Y A VSS VSS SG13_LV_NMOS\n+ w=740n l=0.13u ng=2 m=1\n"
                 "MP1 Y A VDD VDD sg13_lv_pmos W=1.12e-6 L=130n $ inline\n.ends c\n")
    c = parse_cdl(p)
    n = c.device("n1")
    assert (n.kind, n.w, n.l, n.fingers, n.line) == ("nmos", 0.74, 0.13, 2, 3)
    assert c.device("P1").w == pytest.approx(1.12)


def test_labs_exist():
    assert {"lab1", "lab2", "lab3"} <= set(all_labs())


@pytest.mark.parametrize("lab", all_labs())
def test_lab_inputs_parse(lab):
    lb = load_lab(lab)
    assert lb.cells and lb.title
    for lc in lb.cells:
        assert re.fullmatch(r"olk_[a-z0-9_]+", lc.name), lc.name
        cell = load_cell(lab, lc.name)
        assert len(cell.devices) == lc.params["transistors"], lc.name
        assert {"VDD", "VSS"} <= set(cell.pins)
        assert all(d.l == pytest.approx(0.13) for d in cell.devices)
