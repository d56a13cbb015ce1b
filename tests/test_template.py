"""template.py's frame constants, re-measured from the kit's own cells, and our frame drawn back."""
import klayout.db as db
import pytest

from olkeep import frame
from olkeep import template as T

KIT_CELLS = {"sg13g2_inv_1": 3, "sg13g2_and2_1": 5, "sg13g2_dfrbp_1": 29}

# The one place the kit departs from its own frame: dfrbp_1's pSD runs 0.08 (not 0.07) past
# its right edge. Recorded here so any other drift still fails.
KIT_QUIRKS = {"sg13g2_dfrbp_1": {"PSD_LOW_X_OVERHANG": (0.07, 0.08),
                                 "PSD_HIGH_X_OVERHANG": (0.07, 0.08)}}


@pytest.mark.parametrize("name", sorted(KIT_CELLS))
def test_kit_cell_matches_template(name):
    want = frame.expected_frame(KIT_CELLS[name])
    want.update(KIT_QUIRKS.get(name, {}))
    assert frame.measure_kit_cell(name) == want


def test_dfrbp_notch_is_below_the_template_edge():
    # the notch exists (so the edge probe is what matters), and never rises above PSD_HIGH[0]
    ly = frame.kit_layout()
    c = ly.cell("sg13g2_dfrbp_1")
    psd = db.Region(c.begin_shapes_rec(ly.layer(*T.LAYERS["pSD"])))
    upper = psd & db.Region(db.DBox(-1, 1.0, 15, 3.7).to_itype(ly.dbu))
    assert round(upper.bbox().bottom * ly.dbu, 3) == 1.66 < T.PSD_HIGH[0]


def test_template_internal_consistency():
    assert T.snap(T.RAIL_VSS[1] - T.RAIL_VSS[0]) == T.RAIL_W == T.snap(T.RAIL_VDD[1] - T.RAIL_VDD[0])
    assert T.snap(sum(T.RAIL_VDD) / 2) == T.HEIGHT and T.snap(sum(T.RAIL_VSS) / 2) == 0
    assert T.snap(T.PSD_HIGH[1] + 0.03) == T.WELLTIE_ACTIV[0]          # pSD.d1
    assert T.snap(T.NWELL_Y[1] - T.WELLTIE_ACTIV[1]) >= 0.24            # NW.e


def _drawn(sites):
    ly = db.Layout()
    ly.dbu = T.DBU
    c = ly.create_cell("f")
    frame.draw_frame(ly, c, sites)
    return ly, c


@pytest.mark.parametrize("sites", range(1, 31))
def test_draw_frame_measures_as_template(sites):
    ly, c = _drawn(sites)
    assert frame.measure_cell(ly, c) == frame.expected_frame(sites)


def test_measure_sees_a_moved_nwell_edge():
    ly, c = _drawn(4)
    nw = ly.layer(*T.LAYERS["NWell"])
    c.shapes(nw).clear()
    c.shapes(nw).insert(db.DBox(-0.24, T.NWELL_Y[0] + 0.1, 4 * T.SITE + 0.24, T.NWELL_Y[1]))
    assert frame.measure_cell(ly, c) != frame.expected_frame(4)


def test_measure_sees_a_missing_tie_contact():
    ly, c = _drawn(4)
    cont = ly.layer(*T.LAYERS["Cont"])
    victim = next(s for s in c.shapes(cont).each() if s.dbbox().bottom < 0)
    c.shapes(cont).erase(victim)
    assert frame.measure_cell(ly, c) != frame.expected_frame(4)


def test_measure_sees_a_narrow_rail():
    # a 0.40 rail is DRC clean even abutted, so only this measurement catches it
    ly, c = _drawn(4)
    for name in ("Metal1", "Metal1.pin"):
        li = ly.layer(*T.LAYERS[name])
        top = [s for s in c.shapes(li).each() if s.dbbox().bottom > 3]
        for s in top:
            c.shapes(li).erase(s)
        c.shapes(li).insert(db.DBox(0, 3.58, 4 * T.SITE, 3.98))
    m = frame.measure_cell(ly, c)
    assert m["RAIL_VDD"] == (3.58, 3.98) and m != frame.expected_frame(4)


def test_metal2_tracks_are_the_tech_lefs():
    """route_m2 puts Metal2 on these tracks: they must be the block router's (kit tech LEF)."""
    from olkeep import techlef
    t = techlef.tracks("Metal2")
    assert t.direction == "VERTICAL"
    assert (t.pitch, t.offset) == (T.M2_TRACK_PITCH, T.M2_TRACK_OFFSET)
    assert T.M2_W <= t.width
