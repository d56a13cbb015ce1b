"""Pin access pads chosen by the router (olkeep/pins.py, issue 12 item 4): the pad geometry
comes from the tech LEF, the clauses keep M1.a/M1.b, and the pads of every built lab 1/2 cell
are where the block router looks (on track, inside the pin) and nowhere near another net."""
import klayout.db as db
import pytest

from olkeep import access, pins, techlef
from olkeep import template as T
from olkeep.build import build_lab


def test_pad_shapes_are_the_lefs_via1_enclosures():
    shapes = pins.pad_shapes()
    lef = {(round((v.rects["Metal1"][0][2] - v.rects["Metal1"][0][0]) / 2, 3),
            round((v.rects["Metal1"][0][3] - v.rects["Metal1"][0][1]) / 2, 3))
           for v in techlef.default_vias("Metal1", "Via1", "Metal2")}
    assert shapes and set(shapes) <= lef
    assert (0.145, 0.105) in shapes and (0.105, 0.145) in shapes


def test_crossings_on_tracks_inside_the_cell_clear_of_the_rails():
    w = 5 * T.SITE
    xs = sorted({x for x, _ in pins.crossings(w)})
    ys = sorted({y for _, y in pins.crossings(w)})
    assert xs == [0.48, 0.96, 1.44, 1.92]            # the edge tracks would cross the boundary
    assert ys == [0.84, 1.26, 1.68, 2.1, 2.52, 2.94]  # 0.42 and 3.36 come within M1.b of a rail


@pytest.mark.parametrize("other, joint", [
    ((0.30, 0.0, 0.56, 0.16), True),      # overlaps 0.26 along x: one wide join
    ((0.60, 0.0, 0.86, 0.16), False),     # corner overlap 0.025 x 0.055: a neck below M1.a
    ((0.625, 0.0, 0.90, 0.16), False),    # touching only
])
def test_joint_needs_m1a_of_overlap(other, joint):
    pad = (0.335, 0.105, 0.625, 0.315)
    assert pins._joint(pad, other) is joint


def test_check_refuses_a_pad_near_another_net():
    pad = (0.335, 1.575, 0.625, 1.785)
    own = {"A": [(0.30, 1.57, 0.56, 1.73)]}
    assert pins.check({"A": [pad]}, own)
    near = dict(own, B=[(0.70, 1.57, 0.96, 1.73)])           # 0.075 right of the pad
    with pytest.raises(ValueError, match="within M1.b of B"):
        pins.check({"A": [pad]}, near)
    with pytest.raises(ValueError, match="joins none"):
        pins.check({"A": [(2.0, 1.575, 2.29, 1.785)]}, own)


@pytest.fixture(scope="module")
def lab12():
    return {n: r for lab in ("lab1", "lab2") for n, r in build_lab(lab).items()}


def test_built_pads_are_access_points(lab12):
    """Every Metal1 pin of a built lab 1/2 cell: each on-track point the measure finds is a
    crossing; most pins have one; no Metal2 anywhere (the pads need none)."""
    with_point = total = 0
    for name, r in lab12.items():
        assert "error" not in r, r
        ly = db.Layout()
        ly.read(r["gds"])
        a = access.measure(ly, ly.cell(name))
        assert a.metal2_area == 0
        for p in a.pins:
            total += 1
            with_point += bool(p.points)
            for x, y, _ in p.points:
                assert round(x / T.SITE, 6) == round(x / T.SITE) and round(y / 0.42, 6) == round(y / 0.42)
    assert with_point >= 0.9 * total, f"{with_point} of {total} pins on track"
