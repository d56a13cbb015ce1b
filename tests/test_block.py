"""The comparator block (olkeep.block): every lab cell in the design, the function in Icarus,
and ORFS to a routed GDS whose DRC and LVS are clean.

CI runs the FULL flow (synth .. finish, then kit DRC --no_density and deep-mode LVS) twice:
the kit-only control design (about 4 min on a loaded 8-core machine) and the design with
every lab cell that builds and has LEF/Liberty views. The second one's result must be what
reports/block.md states (a figure not met there is a **NOT met** line, hence a row of UNMET.md).
"""
import re

import pytest

from olkeep import kit
from olkeep.block import __main__ as B
from olkeep.block import design, netlist, sim, views
from olkeep.build import build_lab
from olkeep.lab import all_labs, load_lab
from olkeep.unmet import NOT_MET, REPORTS

ALL_LAB_CELLS = {c.name for lab in all_labs() for c in load_lab(lab).cells}
KIT_MODELS = [kit.pdk_root() / "libs.ref/sg13g2_stdcell/verilog" / f
              for f in ("sg13g2_stdcell.v", "sg13g2_udp.v")]


def test_design_uses_every_lab_cell():
    insts, _ = design.comparator()
    assert set(design.lab_cells_used(insts)) == ALL_LAB_CELLS
    glue = {i.cell for i in insts if not i.cell.startswith("olk_")}
    assert glue <= {"sg13g2_inv_1", "sg13g2_tielo"}


def test_no_instance_is_named_like_a_net():
    insts, ports = design.comparator()
    for got in (insts, netlist.realise(insts, set())):
        nets = {n.split("[")[0] for i in got for n in i.pins.values()} | {p.split("[")[0] for p in ports}
        assert not {i.name for i in got} & nets


def _dangling(insts):
    """Instances none of whose outputs has a load or is a port."""
    used = {n for i in insts for p, n in i.pins.items() if p not in netlist.OUTPUT_PINS}
    used |= set(design.OUTPUTS)
    return [i.name for i in insts
            if not any(n in used for p, n in i.pins.items() if p in netlist.OUTPUT_PINS)]


def test_no_output_drives_nothing_whatever_is_available():
    # ORFS removes an instance that drives nothing: a lab cell would silently leave the block
    insts, _ = design.comparator()
    every = set(design.lab_cells_used(insts))
    for avail in [set(), every] + [every - {c} for c in sorted(every)]:
        got = netlist.realise(insts, avail)
        assert not _dangling(got), (sorted(every - avail), _dangling(got))


def test_netlist_instantiates_every_available_cell_and_replaces_the_rest():
    insts, _ = design.comparator()
    some = {"olk_dom_and2_k", "olk_dr_mux2", "olk_tspc_dff"}
    got = netlist.realise(insts, some)
    assert set(design.lab_cells_used(got)) == some
    control = netlist.realise(insts, set())
    assert not design.lab_cells_used(control)
    assert {"sg13g2_dfrbp_1", "sg13g2_dfrbpq_1", "sg13g2_dlhq_1", "sg13g2_tiehi"} <= {i.cell for i in control}
    # nothing in the control drives clkd or sleep: the pruned glue is gone
    assert not any(i.name.startswith(("clkd_", "tie_sleep")) for i in control)


def test_netlist_instantiates_every_built_cell(tmp_path):
    for lab in all_labs():
        build_lab(lab)
    v, missing = views.available(ALL_LAB_CELLS)
    built = {c for c in ALL_LAB_CELLS if not missing.get(c, "").startswith("not built")}
    text = (tmp_path / "b.v")
    insts = netlist.write(text, v.cells)
    assert set(design.lab_cells_used(insts)) == set(v.cells)
    assert set(v.cells) | set(missing) == ALL_LAB_CELLS
    # every built cell is in the netlist unless a view is missing, and that is said
    for c in built - set(v.cells):
        assert "LEF" in missing[c] or "Liberty" in missing[c], (c, missing[c])


def test_control_function_in_icarus(tmp_path):
    insts = netlist.write(tmp_path / "c.v")
    r = sim.run(tmp_path / "c.v", KIT_MODELS, tmp_path / "sim")
    assert r.ok, r.log[-2000:]
    assert r.good == len(sim.vectors())
    # a damaged copy (bit 3's comparator drives eq and ne swapped) must be caught
    lines = (tmp_path / "c.v").read_text().splitlines()
    swap = {"(eq3)": "(ne3)", "(ne3)": "(eq3)"}
    bad = [re.sub(r"\((eq3|ne3)\)", lambda m: swap[m.group(0)], l) if " cmp3_" in l else l for l in lines]
    assert bad != lines
    (tmp_path / "d.v").write_text("\n".join(bad) + "\n")
    r = sim.run(tmp_path / "d.v", KIT_MODELS, tmp_path / "simd")
    assert r.bad > 0
    assert len(insts) > 40


@pytest.fixture(scope="module")
def control():
    return B.run_variant("control")


def test_control_flow_routes_with_drc_and_lvs_clean(control):
    s = control
    assert s["flow_ok"], s
    assert list(s["stages"]) == ["synth", "floorplan", "place", "cts", "grt", "route", "finish"]
    assert s["drc"]["clean"], s["drc"]
    assert s["lvs"]["match"]


def test_lvs_catches_a_swapped_connection(control, tmp_path):
    d = B.OUT / "control" / "check"
    sch = (d / f"{design.TOP}_lvs.cdl").read_text()
    # the first 2-input mux of the kit equivalent: swap its data inputs A0/A1
    m = re.search(r"^(Xcmp4_km) (\S+) (\S+) (\S+) (.*)$", sch, re.M)
    assert m, "mux instance not found in the schematic"
    swapped = sch.replace(m.group(0), f"{m.group(1)} {m.group(3)} {m.group(2)} {m.group(4)} {m.group(5)}")
    (tmp_path / "bad.cdl").write_text(swapped)
    gds = B.OUT / "control" / "work/results/ihp-sg13g2" / design.TOP / "base/6_final.gds"
    r = kit.run_lvs(gds, tmp_path / "bad.cdl", design.TOP, tmp_path / "lvs", run_mode="deep")
    assert not r.match


def _report_line():
    text = (REPORTS / "block.md").read_text()
    lines = [l for l in text.splitlines() if "every lab cell in the routed block" in l]
    assert len(lines) == 1, "reports/block.md must state the figure exactly once"
    return lines[0]


def test_block_with_lab_cells_is_what_the_report_states():
    for lab in all_labs():
        build_lab(lab)
    s = B.run_variant("olkeep")       # no flow when no lab cell has its views
    if isinstance(s.get("function"), dict):
        assert s["function"]["bad"] == 0, s["function"]
    if "placed_drc" in s:      # routing stopped: the placed cells must still sit DRC-clean
        assert s["placed_drc"]["clean"], s["placed_drc"]
    if s["flow_ok"]:
        assert s["drc"]["clean"] and s["lvs"]["match"], (s["drc"], s["lvs"])
        assert all(s["kept"].values()), s["kept"]     # the clkd delay survived the flow
    met = len(s["used"]) == len(ALL_LAB_CELLS) and s["flow_ok"]
    line = _report_line()
    assert (NOT_MET in line) == (not met), line
    assert f"measured: {len(s['used'])} of {len(ALL_LAB_CELLS)} lab cells" in line, (line, s.get("missing"))


def test_views_name_what_is_missing(tmp_path):
    cells = tmp_path / "cells"
    cells.mkdir()
    for c in ("olk_a", "olk_b", "olk_c"):
        (cells / f"{c}.gds").write_bytes(b"")
    (cells / "olk_d.json").write_text('{"error": "RouteError: no routing exists"}')
    lib = tmp_path / "lib"
    lib.mkdir()
    (lib / "olkeep.lef").write_text("MACRO olk_a\nEND olk_a\nMACRO olk_b\nEND olk_b\n")
    for corner in ("typ", "slow"):    # no fast Liberty yet
        (lib / f"olkeep_{corner}.lib").write_text('library (x) {\n  cell (olk_a) {\n  }\n}\n')
    v, missing = views.available(["olk_a", "olk_b", "olk_c", "olk_d"], lib, cells)
    assert v.cells == ["olk_a"] and sorted(v.libs) == ["slow", "typ"]
    assert [g.name for g in v.gds] == ["olk_a.gds", "olk_b.gds"]     # every LEF macro's GDS
    assert missing["olk_b"].startswith("no Liberty") and "LEF" in missing["olk_c"]
    assert missing["olk_d"].startswith("not built: RouteError")
    v, missing = views.available(["olk_a", "olk_b"], lib, cells, need_liberty=False)
    assert v.cells == ["olk_a", "olk_b"] and not v.libs and not missing
