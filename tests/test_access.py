"""Block-router access (issue 12 item 4): the measure on drawn cases, the kit's figures, and the
aims on every built reference cell (met, or a row in UNMET.md)."""
import klayout.db as db
import pytest

from olkeep import access, techlef, unmet
from olkeep import template as T

W_SITES = 10


def _cell(strap_x=None, strap_w=T.M2_W, near_other=True):
    """A 10-site synthetic cell (um coordinates below are what the asserts reason about):
    A: a 0.21 x 0.74 pin on track x 0.48 spanning Metal1 tracks 1.26 and 1.68 -> 2 points;
    B: a 0.16 um bar -> 0 points, narrow;
    C: as A at x 2.40, with another net's Metal1 0.10 right of it beside y 1.68 only -> 1 point;
    a Metal2 strap (width strap_w) centred at strap_x, if given."""
    ly = db.Layout()
    ly.dbu = T.DBU
    c = ly.create_cell("synth")
    L = {n: ly.layer(*T.LAYERS[n]) for n in ("Metal1", "Metal1.pin", "Metal1.text", "Metal2", "prBoundary")}
    c.shapes(L["prBoundary"]).insert(db.DBox(0, 0, W_SITES * T.SITE, T.HEIGHT))
    for y0, y1, rail in ((-0.22, 0.22, "VSS"), (3.56, 4.00, "VDD")):
        box = db.DBox(0, y0, W_SITES * T.SITE, y1)
        for n in ("Metal1", "Metal1.pin"):
            c.shapes(L[n]).insert(box)
        c.shapes(L["Metal1.text"]).insert(db.DText(rail, W_SITES * T.SITE / 2, (y0 + y1) / 2))

    def pin(name, box):
        for n in ("Metal1", "Metal1.pin"):
            c.shapes(L[n]).insert(box)
        c.shapes(L["Metal1.text"]).insert(db.DText(name, box.center().x, box.center().y))

    pin("A", db.DBox(0.375, 1.10, 0.585, 1.84))
    pin("B", db.DBox(1.36, 0.80, 1.52, 2.90))
    pin("C", db.DBox(2.295, 1.10, 2.505, 1.84))
    if near_other:
        c.shapes(L["Metal1"]).insert(db.DBox(2.605, 1.75, 2.765, 2.10))
    if strap_x is not None:
        c.shapes(L["Metal2"]).insert(db.DBox(strap_x - strap_w / 2, 0.5, strap_x + strap_w / 2, 3.2))
    return ly, c


def _pins(acc):
    return {p.name: p for p in acc.pins}


def test_lef_figures_are_the_kits():
    m1, m2 = techlef.tracks("Metal1"), techlef.tracks("Metal2")
    assert (m2.direction, m2.pitch, m2.offset, m2.width) == ("VERTICAL", 0.48, 0.0, 0.20)
    assert (m1.direction, m1.pitch, m1.offset) == ("HORIZONTAL", 0.42, 0.0)
    vias = techlef.default_vias("Metal1", "Via1", "Metal2")
    assert vias and vias[0].name == "Via1_XX"
    for v in vias:
        x1, y1, x2, y2 = v.rects["Via1"][0]
        assert round(x2 - x1, 3) == round(y2 - y1, 3) == T.V1
        a, b, c_, d = v.rects["Metal1"][0]
        # Metal1 encloses the cut by V1.c on one axis and at least the endcap V1.c1 on the other
        assert min(round(x1 - a, 3), round(y1 - b, 3)) >= T.V1_M1_ENC
        assert max(round(x1 - a, 3), round(y1 - b, 3)) >= T.V1_M1_ENDCAP
        a, b, c_, d = v.rects["Metal2"][0]
        assert min(round(x1 - a, 3), round(y1 - b, 3)) >= T.V1_M2_ENC


def test_wide_pin_two_points_bar_none_neighbour_kills_one():
    pins = _pins(access.measure(*_cell()))
    assert [(x, y) for x, y, _ in pins["A"].points] == [(0.48, 1.26), (0.48, 1.68)]
    assert not pins["A"].narrow
    assert pins["B"].points == [] and pins["B"].narrow
    assert [(x, y) for x, y, _ in pins["C"].points] == [(2.4, 1.26)]
    assert set(pins) == {"A", "B", "C"}                       # rails are not signal pins


def test_without_the_neighbour_both_points_return():
    pins = _pins(access.measure(*_cell(near_other=False)))
    assert len(pins["C"].points) == 2


def test_other_net_metal2_over_a_pin_kills_its_points():
    pins = _pins(access.measure(*_cell(strap_x=0.48)))
    assert pins["A"].points == []
    assert len(pins["C"].points) == 1


def test_strap_blocks_one_of_n_tracks():
    acc = access.measure(*_cell(strap_x=3.84))
    assert acc.tracks == W_SITES + 1                          # both boundary edges carry a track
    assert acc.blocked == 1 and acc.blockage == pytest.approx(1 / (W_SITES + 1))
    assert acc.metal2_area == pytest.approx(T.M2_W * 2.7 / (W_SITES * T.SITE * T.HEIGHT))


@pytest.mark.parametrize("gap, blocked", [(T.M2_S, 1), (T.M2_S - 0.005, 2)])
def test_strap_at_exactly_m2b_from_a_track_does_not_block(gap, blocked):
    # strap between tracks 3.36 and 3.84, its left edge `gap` from the wire on 3.36; it always
    # blocks 3.84 (the two wires are only 0.28 apart), and 3.36 only when gap < M2.b
    w = techlef.tracks("Metal2").width
    left = 3.36 + w / 2 + gap
    acc = access.measure(*_cell(strap_x=left + T.M2_W / 2))
    assert acc.blocked == blocked


def test_no_metal_no_blockage():
    acc = access.measure(*_cell())
    assert acc.blocked == 0 and acc.metal2_area == 0


# ---------------------------------------------------------------- kit baselines and aims
@pytest.fixture(scope="module")
def kit_cells():
    return access.kit_baselines()


@pytest.fixture(scope="module")
def ours():
    return access.reference_cells()


def test_kit_baselines_printed(kit_cells, capsys):
    for a in kit_cells:
        print(access.describe(a))
    # the kit reaches most of its pins on track and uses no Metal2 in these cells
    assert all(a.metal2_area == 0 and a.blocked == 0 for a in kit_cells)
    pins = [p for a in kit_cells for p in a.pins]
    assert sum(1 for p in pins if p.points) > len(pins) * 3 / 4


def test_aims_met_or_listed(ours, kit_cells):
    """Every built reference: every signal pin on track, no Metal2 in labs 1-2, blockage <= 20 %.
    A figure not met must have its row in UNMET.md (test_unmet checks the other direction)."""
    for a in kit_cells:
        print("kit", access.describe(a).splitlines()[0])
    listed = {r["id"] for r in unmet.rows()}
    got = unmet.measure_access(ours)
    built = [n for cs in ours.values() for n, a in cs.items() if not isinstance(a, str)]
    assert built, "no reference cell built"
    for lab, cs in ours.items():
        for n, a in cs.items():
            if not isinstance(a, str):
                print("ours", lab, access.describe(a).splitlines()[0])
    for n in built:
        assert f"access {n}" in got and f"blockage {n}" in got
    unlisted = [i for i, (met, v) in got.items() if not met and i not in listed]
    assert not unlisted, f"aims not met and not in UNMET.md: {[(i, got[i][1]) for i in unlisted]}"
