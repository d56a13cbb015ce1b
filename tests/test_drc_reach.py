"""The gap between DRC arrangements follows from the kit's rule decks (issue 10): no rule
that can fire on the drawn layers reaches from one arrangement into another."""
import json

import klayout.db as db

from olkeep import arrange, drc_reach, kit
from olkeep.frame import kit_layout


def _drawn(layout):
    return {(layout.get_info(li).layer, layout.get_info(li).datatype) for li in layout.layer_indexes()
            if any(not c.shapes(li).is_empty() for c in layout.each_cell())}


def test_latchup_reach_is_read_from_the_kit_table():
    table = json.loads(kit.drc_rule_decks()["table"].read_text())["drc_rules"]
    by_name = {r.name: r for r in drc_reach.rules()}
    assert by_name["LU.b"].reach_um == float(table["LU_b"])
    assert by_name["LU.a"].reach_um >= 20.0          # the maximal deck's literal, read from it
    assert by_name["M1.b"].reach_um == float(table["M1_b"])


def test_rules_on_absent_layers_do_not_count():
    drawn = _drawn(kit_layout())
    live = {r.name for r in drc_reach.rules() if r.layers & drawn}
    assert "LU.b" in live
    assert "LBE.f" not in live and "Padb.b" not in live     # no LBE, no solder bump drawn


def test_gap_exceeds_every_reach(tmp_path):
    cell = kit_layout().cell("sg13g2_and2_1")
    ly = db.Layout()
    ly.dbu = cell.layout().dbu
    c = ly.create_cell("sg13g2_and2_1")
    c.copy_tree(cell)
    src = tmp_path / "and2.gds"
    ly.write(str(src))
    boxes = arrange.build_batch_gds([(src, "sg13g2_and2_1")], tmp_path / "chk.gds")["sg13g2_and2_1"]
    out = db.Layout()
    out.read(str(tmp_path / "chk.gds"))
    drawn = _drawn(out)
    far = max(r.reach_um for r in drc_reach.rules() if not r.layers or r.layers & drawn)
    assert far >= 20.0
    gap = arrange.gap_for(out)
    assert gap > far
    bs = sorted(boxes.values(), key=lambda b: b[1])
    for lo, hi in zip(bs, bs[1:]):
        assert hi[1] - lo[3] >= gap - 1e-6, (lo, hi)
