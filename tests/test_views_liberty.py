"""lib/olkeep_<corner>.lib: the typ file regenerated from our ngspice runs equals the committed
one byte for byte (slow and fast: `make all`); OpenSTA reads every corner without a warning
and times a kit flip-flop driving a domino cell; Yosys reads the Liberty and the Verilog; the
tables only offer slews and loads the cell passed at."""
import os
import re

import pytest

from olkeep import kit
from olkeep.views import __main__ as V
from olkeep.views import corners as C
from olkeep.views import char, liberty, libparse, runs, tools
from olkeep.views.roles import built_cells
from olkeep.views.verilog import VERILOG

JOBS = int(os.environ.get("OLKEEP_JOBS", "2"))
CORNERS = [c.name for c in C.corners()]


@pytest.fixture(scope="module")
def typ_regenerated(tmp_path_factory):
    out = tmp_path_factory.mktemp("lib")
    return V.liberty_corners(["typ"], jobs=JOBS, out_dir=out)[0]


def test_committed_typ_liberty_equals_regenerated(typ_regenerated):
    want = liberty.lib_path("typ")
    assert want.exists(), "lib/olkeep_typ.lib not committed: python -m olkeep.views liberty"
    assert typ_regenerated.read_bytes() == want.read_bytes(), \
        "lib/olkeep_typ.lib differs from a regeneration: python -m olkeep.views liberty"


def test_every_built_cell_is_in_every_corner():
    names = {n for _, n, _ in built_cells()}
    for cn in CORNERS:
        lib = libparse.parse(liberty.lib_path(cn).read_text())
        assert {c.name for c in lib.all("cell")} == names, cn
        c = C.corner(cn)
        assert lib.name == c.lib_name
        oc = lib.find("operating_conditions")
        assert float(oc.attr("voltage")) == c.vdd and float(oc.attr("temperature")) == c.temp


def test_tables_use_the_kit_indices():
    slews, loads = C.indices()
    lib = libparse.parse(liberty.lib_path("typ").read_text())
    for cell in lib.all("cell"):
        for pin in cell.all("pin"):
            for tm in pin.all("timing"):
                for g in tm.groups:
                    if g.kind.startswith(("cell_", "rise_tr", "fall_tr")):
                        i1, i2, rows = libparse.table(g)
                        assert tuple(i1) == slews[:len(i1)] and tuple(i2) == loads[:len(i2)], cell.name
                        assert len(rows) == len(i1) and all(len(r) == len(i2) for r in rows)
                        assert all(v > 0 for r in rows for v in r), (cell.name, g.kind)


def test_domino_cells_have_clock_arcs_and_constraints():
    lib = libparse.parse(liberty.lib_path("typ").read_text())
    for cell in lib.all("cell"):
        clk = [p for p in cell.all("pin") if p.attr("clock") == "true"]
        assert clk, f"{cell.name}: no clock pin"
        types = {tm.attr("timing_type") for p in cell.all("pin") for tm in p.all("timing")}
        if cell.attr("dont_use") == "true" and clk[0].name == "CLK":      # footed domino
            assert {"rising_edge", "falling_edge", "setup_rising", "hold_rising", "hold_falling"} <= types, cell.name
        elif cell.find("ff") is not None:
            assert {"rising_edge", "setup_rising", "hold_rising"} <= types, cell.name


def test_passing_rectangle_offers_only_passing_points():
    pts = [[i, j, {}, ["fails"] if (i >= 5 or j >= 4) else []] for i in range(7) for j in range(7)]
    assert liberty.passing_rectangle(pts) == (5, 4)
    pts = [[i, j, {}, ["fails"] if j >= 1 else []] for i in range(7) for j in range(7)]
    assert liberty.passing_rectangle(pts) == (7, 1)


def test_cache_key_follows_the_netlist_not_kpex_port_order(tmp_path):
    """An unchanged cell is a cache hit though kpex lists its ports in another order; a
    changed element is simulated again."""
    body = ["* extracted 2026-12-17", "X$1 Y A VSS VSS sg13_lv_nmos w=7.4e-07 l=1.3e-07", "Cext_1 A VSS 0.015f",
            ".ENDS"]
    nets = {}
    for name, head, r in (("a", "X A C B VDD VSS", "15"), ("b", "X B A VSS VDD C", "15"), ("c", "X A C B VDD VSS", "16")):
        f = tmp_path / f"{name}.spice"
        f.write_text("\n".join([body[0], f".SUBCKT cell {head}", *body[1:3], f"Rext_3 A A.$2.Metal1 {r}", body[3]]))
        nets[name] = char._netlist_text(f)
    assert nets["a"] == nets["b"] != nets["c"]


def test_one_session_runs_each_point_alone_and_alters_the_loaded_circuit():
    """runs.script: a run that differs only in element values alters the loaded circuit; one
    that differs in its elements loads its own."""
    a = ["Xi0 y a vdd 0 cell", "Vsi0_a a 0 PWL(0 0 1e-09 1.2)", "Ci0_y y 0 1e-15"]
    b = ["Xi0 y a vdd 0 cell", "Vsi0_a a 0 PWL(0 0 2e-09 1.2)", "Ci0_y y 0 3e-13"]
    c = ["Xi0 y a vdd 0 cell", "Vi0_a a 0 1.2", "Ci0_y y 0 3e-13"]
    ctl, files = runs.script([(a, ["v(y)"]), (b, ["v(y)"]), (c, ["v(y)"])], ["* head"], ".option klu", 1e-8, 5e-11)
    assert sorted(files) == ["c0.cir", "c2.cir"]
    assert "alter @vsi0_a[pwl] = [ 0 0 2e-09 1.2 ]" in ctl and "alter @ci0_y[capacitance] = 3e-13" in ctl
    assert ctl.count("tran ") == 3 and "wrdata out2.txt v(y)" in ctl


@pytest.mark.parametrize("corner", CORNERS)
def test_opensta_reads_the_liberty_without_warnings(corner, tmp_path):
    tcl = tmp_path / "read.tcl"
    tcl.write_text(f"read_liberty {liberty.lib_path(corner)}\n")
    code, out, bad = tools.sta(tcl)
    assert code == 0 and not bad, out[-2000:]


def _domino_after_flop(tmp_path):
    lib = libparse.parse(liberty.lib_path("typ").read_text())
    dom = next(c for c in sorted(lib.all("cell"), key=lambda c: c.name)
               if c.attr("dont_use") == "true" and any(p.name == "CLK" for p in c.all("pin")))
    ins = [p.name for p in dom.all("pin") if p.attr("direction") == "input" and p.name != "CLK"]
    out = next(p.name for p in dom.all("pin") if p.attr("direction") == "output")
    conns = ", ".join([f".{p}(q)" for p in ins] + [".CLK(clk)", f".{out}(x)"])
    v = tmp_path / "top.v"
    v.write_text("module top (clk, d, x);\n  input clk, d;\n  output x;\n  wire q, qn;\n"
                 "  sg13g2_dfrbp_1 ff (.Q(q), .Q_N(qn), .CLK(clk), .D(d), .RESET_B(1'b1));\n"
                 f"  {dom.name} dom ({conns});\nendmodule\n")
    return dom.name, ins[0], out, v


def test_opensta_times_a_domino_cell_after_a_kit_flip_flop(tmp_path):
    name, pin, out, v = _domino_after_flop(tmp_path)
    tcl = tmp_path / "sta.tcl"
    tcl.write_text(f"read_liberty {kit.stdcell_lib()}\nread_liberty {liberty.lib_path('typ')}\n"
                   f"read_verilog {v}\nlink_design top\ncreate_clock -name clk -period 4 [get_ports clk]\n"
                   "set_input_delay 0.5 -clock clk [get_ports d]\nset_output_delay 0.5 -clock clk [get_ports x]\n"
                   f"report_checks -to dom/{pin} -format full\nreport_checks -to [get_ports x] -format full\n"
                   "report_check_types -violators\n")
    code, outp, bad = tools.sta(tcl)
    assert code == 0 and not bad, outp[-3000:]
    first, second = outp.split("Startpoint", 2)[1:3]
    # setup of the domino input to its CLK, the data launched by the kit flip-flop's CLK -> Q
    assert "ff/Q (sg13g2_dfrbp_1)" in first and f"dom/{pin} ({name})" in first
    assert "library setup time" in first and re.search(r"-?\d+\.\d+\s+slack", first)
    # the domino output timed from its clock pin (the rising_edge evaluate arc)
    assert f"dom/CLK ({name})" in second and f"dom/{out} ({name})" in second


def test_yosys_reads_the_liberty_and_the_verilog(tmp_path):
    ys = tmp_path / "read.ys"
    ys.write_text(f"read_liberty -lib {liberty.lib_path('typ')}\nread_verilog -specify {VERILOG}\n"
                  "hierarchy -check\nstat\n")
    code, out, bad = tools.yosys(ys)
    assert code == 0, out[-2000:]
    assert not bad, bad
