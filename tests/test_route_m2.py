"""The Metal2 stage of generator v2 (olkeep/route_m2.py): its geometry rules and one routed cell."""
import pytest

from olkeep import lab, place, route, route_m2
from olkeep import template as T
from olkeep.effort import Effort


def test_metal2_tracks_inside_the_cell():
    assert route_m2.track_xs(7 * T.SITE) == [round(k * T.M2_TRACK_PITCH, 3) for k in range(1, 7)]
    assert route_m2.track_xs(T.SITE) == []


def test_via_clearance_to_the_next_rows():
    # rows 0.34 apart: a 0.21-tall via pad faces the next row's pads across 0.155 < M1.b
    assert route_m2.via_diag(0, 1) > T.M1_PAD_W / 2 + route_m2.PAD_HW
    # the channel gap of 0.37 (rows 4 and 5) leaves M1.b whatever the x
    assert T.M1_ROWS[5] - T.M1_ROWS[4] - route_m2.PAD_HH - T.M1_PAD_H / 2 >= T.M1_S - 1e-9
    assert route_m2.via_diag(4, 5) == 0.0


def test_metal2_wire_holds_its_area():
    assert (route_m2.M2_SPAN + T.V1_M2_PAD[1]) * T.M2_W >= T.M2_AREA - 1e-9


@pytest.fixture(scope="module")
def latch():
    """The C2MOS latch: Metal1 alone does not route its model-T placement; Metal2 does."""
    cell = lab.load_cell("lab4", "olk_c2mos_latch")
    eff = Effort(200)
    p = next(q for q in place.placements(cell, "T", 3, eff) if route.poly_feasible(q, cell.pins, effort=eff))
    return cell, p, route_m2.route(p, cell.pins, effort=eff, tries=((10, 100_000_000),))


def test_latch_routes_with_sparse_legal_metal2(latch):
    cell, p, r = latch
    assert r.m2 and r.metal2 == len(r.m2)
    ys = {}
    for (x, ri, y) in r.anchors:
        net = r.nodes[(x, ri)]
        assert r.m2[x][0] == net                         # one net per column, the via's
        ys.setdefault(x, []).append(y)
    for x, vs in ys.items():
        vs.sort()
        assert vs[-1] - vs[0] >= route_m2.M2_SPAN - 1e-9  # M2.d
        assert all(b - a >= T.V1 + T.V1_S - 1e-9 for a, b in zip(vs, vs[1:]))   # V1.b
    xs = sorted(r.m2)
    assert all(b - a >= route_m2.M2_REACH - 1e-9 for a, b in zip(xs, xs[1:]))   # M2.b
    assert len(xs) <= len(route_m2.track_xs(p.sites * T.SITE))


def test_check_refuses_metal2_between_nets(latch):
    cell, p, r = latch
    g = r.geom
    nets = sorted(g.needs)
    (x, ri, _), other = r.anchors[0], next(v for v, n in r.nodes.items() if n != r.nodes[r.anchors[0][:2]])
    with pytest.raises(route.RouteError, match="Metal2 join"):
        route.check(g, r, nets, [((x, ri), other)])


def test_check_finds_a_net_open_without_its_metal2(latch):
    cell, p, r = latch
    with pytest.raises(route.RouteError, match="open"):
        route.check(r.geom, r, sorted(r.geom.needs), ())
