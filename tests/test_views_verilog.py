"""lib/olkeep.v: regenerated from the typ Liberty it equals the committed file; Icarus compiles
it; for every characterized cell, at the typical and the slow corner, Verilog == ngspice on
the extracted netlist (same samples; every ngspice edge inside the window the Liberty
predicts; Icarus's edges at the Liberty delays). Damaged copies are caught: a Liberty whose
delays are halved (one arc per cell re-simulated against its table) and a model that
computes another function."""
import os
import re
from concurrent.futures import ThreadPoolExecutor

import pytest

from olkeep.views import libparse, tools, vcheck, verilog
from olkeep.views.liberty import lib_path
from olkeep.views.verilog import VERILOG, find_lab

JOBS = int(os.environ.get("OLKEEP_JOBS", "2"))
CELLS = sorted(c.name for c in libparse.parse(lib_path("typ").read_text()).all("cell")) \
    if lib_path("typ").exists() else []
CORNERS = ("typ", "slow")       # MISSION: a typical and a slow corner


@pytest.fixture(scope="module")
def spice():
    """{(cell, corner): vcheck.Spice}: one ngspice run per cell and corner."""
    jobs = [(c, k) for k in CORNERS for c in CELLS]
    with ThreadPoolExecutor(JOBS) as ex:
        got = list(ex.map(lambda j: vcheck.simulate(find_lab(j[0]), j[0], j[1]), jobs))
    return dict(zip(jobs, got))


def test_cells_present():
    assert CELLS, "lib/olkeep_typ.lib missing"


def test_committed_verilog_equals_regenerated(tmp_path):
    got = verilog.write(lib_path("typ"), tmp_path / "olkeep.v")
    assert got.read_bytes() == VERILOG.read_bytes(), "regenerate: python -m olkeep.views verilog"


def test_icarus_compiles_the_models(tmp_path):
    code, out, _ = tools._run(["iverilog", "-gspecify", "-o", str(tmp_path / "a.vvp"), str(VERILOG)])
    assert code == 0, out
    assert all(f"module {c} (" in VERILOG.read_text() for c in CELLS)


def _listed_unmet(corner):
    """Cells whose Verilog == ngspice at this corner is a row of UNMET.md (the one list)."""
    from olkeep import unmet
    got = set()
    for r in unmet.rows():
        m = re.search(r"verilog-vs-ngspice\.md: (\S+) Verilog == ngspice, (\w+)", r["id"])
        if m and m.group(2) == corner:
            got.add(m.group(1))
    return got


@pytest.mark.parametrize("corner", CORNERS)
def test_verilog_equals_ngspice(spice, corner, tmp_path):
    """Every cell matches, except exactly those UNMET.md lists (checked both ways)."""
    bad = {}
    for c in CELLS:
        r = vcheck.compare(spice[(c, corner)], c, lib_path(corner), VERILOG, tmp_path / c, corner)
        assert r.samples >= 4 and r.edges >= 2, (c, r)
        if not r.ok:
            bad[c] = r.problems[:4]
    assert set(bad) == _listed_unmet(corner), bad


def _halved(text, cell):
    """The Liberty text with every cell_rise/cell_fall value of `cell` halved."""
    m = re.search(rf"^  cell \({cell}\) {{\n.*?^  }}\n", text, re.M | re.S)
    body = m.group(0)

    def half(mt):
        return re.sub(r"-?\d+(?:\.\d+)?(?:e[-+]?\d+)?", lambda x: f"{float(x.group(0)) / 2:.5g}", mt.group(0))
    new = re.sub(r"(cell_rise|cell_fall) \(\w+\) \{.*?values \(.*?\);", lambda mt: re.sub(
        r"values \(.*?\);", half, mt.group(0), flags=re.S), body, flags=re.S)
    assert new != body
    return text[:m.start()] + new + text[m.end():]


def test_a_liberty_delay_halved_is_caught(spice, tmp_path):
    text = lib_path("typ").read_text()
    missed = []
    for c in CELLS:
        bad_lib = tmp_path / f"{c}.lib"
        bad_lib.write_text(_halved(text, c))
        r = vcheck.compare(spice[(c, "typ")], c, bad_lib, VERILOG, tmp_path / c, "typ")
        if not any("Liberty" in p for p in r.problems):
            missed.append(c)
    assert not missed


def test_a_model_with_another_function_is_caught(spice, tmp_path):
    text = VERILOG.read_text()
    missed = []
    for c in CELLS:
        body = re.search(rf"^module {c} \(.*?^endmodule", text, re.M | re.S).group(0)
        # domino: the evaluate condition inverted; flops/latches: Q takes !D
        wrong = re.sub(r"else if \((.*)\) (r_\w+ = 1'b1;)", r"else if (!(\1)) \2", body, count=1) \
            if "else if (" in body else body.replace("q <= D", "q <= ~D").replace("q = D", "q = ~D")
        assert wrong != body, c
        v = tmp_path / f"{c}.v"
        v.write_text(text.replace(body, wrong))
        r = vcheck.compare(spice[(c, "typ")], c, lib_path("typ"), v, tmp_path / c, "typ")
        if r.ok or not any(p.startswith("sample") for p in r.problems):
            missed.append(c)
    assert not missed
