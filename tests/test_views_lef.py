"""lib/olkeep.lef: regenerated from the built cells it equals the committed file; OpenROAD
reads it with the kit's tech LEF without a warning; every PORT equals the GDS pin geometry;
a LEF pin moved off its shape is caught."""
import re

import pytest

from olkeep import kit
from olkeep.views import lef, tools
from olkeep.views.roles import built_cells, roles


@pytest.fixture(scope="module")
def cells():
    got = built_cells()
    assert got, "no reference cell builds"
    return got


@pytest.fixture(scope="module")
def regenerated(cells, tmp_path_factory):
    return lef.write_lef(cells, tmp_path_factory.mktemp("lef") / "olkeep.lef")


def test_committed_lef_equals_regenerated(regenerated):
    assert lef.LEF.exists(), "lib/olkeep.lef not committed: python -m olkeep.views.lef"
    assert regenerated.read_bytes() == lef.LEF.read_bytes(), \
        "lib/olkeep.lef differs from the one the built cells give: python -m olkeep.views.lef"


def test_openroad_reads_it_with_the_kit_tech_lef_without_warnings(regenerated, cells, tmp_path):
    tcl = tmp_path / "read.tcl"
    tcl.write_text(f"read_lef {kit.tech_lef()}\nread_lef {regenerated}\n")
    code, out, bad = tools.openroad(tcl)
    assert code == 0, out[-2000:]
    assert not bad, bad
    m = re.search(r"olkeep.lef, created (\d+) library cells", out)
    assert m and int(m.group(1)) == len(cells), out[-1000:]


def test_every_macro_has_the_cells_pins_roles_and_size(regenerated, cells):
    text = regenerated.read_text()
    got = lef.read_ports(text)
    for lab, name, gds in cells:
        ro = roles(lab, name)
        assert set(got[name]) == set(ro.pins), name
        body = re.search(rf"^MACRO {name}\n(.*?)^END {name}$", text, re.M | re.S).group(1)
        w = lef.CellGeometry(gds, name).width_um()
        assert f"SIZE {lef.fmt(w)} BY 3.78 ;" in body
        for pin in ro.pins:
            pb = re.search(rf"PIN {pin}\n(.*?)END {pin}\n", body, re.S).group(1)
            assert f"DIRECTION {ro.direction(pin)} ;" in pb and f"USE {ro.use(pin)} ;" in pb, (name, pin)


def test_every_port_equals_the_gds_pin_shape(regenerated, cells):
    assert lef.check_ports(regenerated.read_text(), cells) == []


def _move_first_rect(text, cell, pin, dx):
    """The LEF text with the first RECT of cell.pin shifted by dx um."""
    m = re.search(rf"^MACRO {cell}\n.*?^  PIN {pin}\n.*?^(\s+RECT )([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+) ;",
                  text, re.M | re.S)
    x1, y1, x2, y2 = (float(m.group(k)) for k in range(2, 6))
    new = f"{m.group(1)}{lef.fmt(x1 + dx)} {lef.fmt(y1)} {lef.fmt(x2 + dx)} {lef.fmt(y2)} ;"
    return text[:m.start(1)] + new + text[m.end(5) + 2:]


def test_a_lef_pin_moved_off_its_shape_is_caught(regenerated, cells):
    text = regenerated.read_text()
    for lab, name, gds in cells:
        ro = roles(lab, name)
        pin = ro.inputs[0] if ro.inputs else ro.clocks[0]
        bad = lef.check_ports(_move_first_rect(text, name, pin, 0.2), [(lab, name, gds)])
        assert bad and all(f"{name}.{pin} on Metal1" in b for b in bad), (name, bad)


def test_ports_cover_exactly_the_pin_layer(regenerated, cells):
    """Independent of the net extraction: the signal ports lie on Metal1.pin (8/2), and
    signal + supply ports together cover all of it."""
    import klayout.db as db
    from olkeep import template as T
    got = lef.read_ports(regenerated.read_text())
    for lab, name, gds in cells:
        ly = db.Layout()
        ly.read(str(gds))
        top = ly.cell(name)
        pinl = db.Region(top.begin_shapes_rec(ly.layer(*T.LAYERS["Metal1.pin"]))).merged()
        ro = roles(lab, name)
        sig = lef._region([r for p in ro.pins if p not in ro.supplies
                           for r in got[name][p].get("Metal1", [])], ly.dbu)
        sup = lef._region([r for p in ro.supplies for r in got[name][p]["Metal1"]], ly.dbu)
        assert (sig - pinl).is_empty(), name
        assert (pinl - sig - sup).is_empty(), name
