"""Lab reference cells: generated from source, clean in the kit's DRC alone and in every
abutment arrangement, LVS-clean against the hand-written CDL, width = proven optimum."""
import pytest

from olkeep import gen, lab, netlist, place, route
from olkeep.check import check_lab

LABS = ["lab1", "lab2", "lab4"]
ARRANGEMENTS = {"alone", "inv_left", "inv_right", "dff_left", "dff_right", "self",
                "rows_vdd", "rows_vss"}


@pytest.fixture(scope="module", params=LABS)
def checked(request):
    rows, times = check_lab(request.param)
    print(f"[stage] {request.param}: {times}")
    return request.param, rows


def test_every_cell_built_and_checked(checked):
    name, rows = checked
    assert set(rows) == {c.name for c in lab.load_lab(name).cells}
    errors = {n: r["error"] for n, r in rows.items() if "error" in r}
    assert not errors


def test_drc_clean_in_every_arrangement(checked):
    _, rows = checked
    for name, r in rows.items():
        assert set(r["drc"]) == ARRANGEMENTS, name
        dirty = {a: v for a, v in r["drc"].items() if v}
        assert not dirty, (name, dirty)


def test_lvs_clean(checked):
    _, rows = checked
    bad = {n: r["lvs_text"][-800:] for n, r in rows.items() if not r["lvs"]}
    assert not bad


def test_width_is_proven_optimum(checked):
    _, rows = checked
    for name, r in rows.items():
        assert r["status"] == "OPTIMAL", name
        assert r["sites"] == int(r["sites"]), name
        assert r["sites"] == r["optimum"], name
        # v2's bound is in sites, v1's (slot model) in gate columns
        assert r["lower_bound"] <= (r["G"] if r["model"] == "v1" else r["sites"]), name


def test_no_metal2_or_via1(checked):
    # lab 1 and 2 cells route on poly and Metal1 only: no Metal2, no Via1 (issue 12). In other
    # labs v2's Metal2 is vertical wires only, one per column (olkeep/route_m2.py); how many
    # tracks they block is measured by olkeep/access.py (UNMET.md rows).
    import klayout.db as db
    from olkeep import template as T
    from olkeep.build import CELLS
    lab_name, rows = checked
    if lab_name not in gen.METAL1_ONLY_LABS:
        for name, r in rows.items():
            if r.get("model") == "v1" or not r.get("metal2"):
                continue
            ly = db.Layout()
            ly.read(str(CELLS / f"{name}.gds"))
            m2 = db.Region(ly.cell(name).begin_shapes_rec(ly.find_layer(*T.LAYERS["Metal2"])))
            boxes = list(m2.merged().each())
            assert len(boxes) == r["metal2"], name
            assert all(b.is_box() and b.bbox().width() * ly.dbu == pytest.approx(T.M2_W)
                       and b.bbox().height() > b.bbox().width() for b in boxes), name
        return
    for name in rows:
        ly = db.Layout()
        ly.read(str(CELLS / f"{name}.gds"))
        top = ly.cell(name)
        for layer in ("Metal2", "Via1"):
            li = ly.find_layer(*T.LAYERS[layer])
            assert li is None or top.begin_shapes_rec(li).at_end(), (name, layer)


def _cell(cards, pins):
    c = netlist.Cell("t", pins)
    for i, (kind, d, g, s, w) in enumerate(cards):
        b = "VSS" if kind == "nmos" else "VDD"
        c.devices.append(netlist.Device(f"M{i}", kind, f"sg13_lv_{kind}", d, g, s, b, w=w))
    return c


def test_floating_gate_is_named():
    c = _cell([("nmos", "Y", "g", "VSS", 0.5), ("pmos", "Y", "A", "VDD", 0.5)], ["Y", "A", "VDD", "VSS"])
    with pytest.raises(route.RouteError, match="net g"):
        route.route(place.place(c), c.pins)


def test_unroutable_names_nets_and_writes_no_gds(tmp_path, monkeypatch):
    # z3 given one resource unit per try finds no routing on any machine, however fast:
    # the failure rests on a resource count, not on the clock
    orig = route.route
    monkeypatch.setattr(route, "route", lambda p, pins, **k: orig(p, pins, **{**k, "tries": ((8, 1), (16, 1))}))
    cell = lab.load_lab("lab1").cells[0]
    with pytest.raises(route.RouteError, match=r"nets \[.*'CLK'"):
        gen.generate(cell.cdl, cell.sizing, tmp_path)
    assert not list(tmp_path.glob("*.gds"))
