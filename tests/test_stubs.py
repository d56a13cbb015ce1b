"""Stubs are DRC clean alone and in every abutment arrangement; damaged frames are caught.

Two kit DRC runs in all: (1) frames of 1..30 sites plus the damaged frames, (2) every lab
cell's stub at the placer's proven width.
"""
import fcntl
import os
import uuid
import json
from pathlib import Path

import klayout.db as db
import pytest

from olkeep import template as T
from olkeep.arrange import ARRANGEMENTS
from olkeep.drc import check_cells
from olkeep.frame import draw_frame
from olkeep.stub import make_stub

RUN_ID = os.environ.get("PYTEST_XDIST_TESTRUNUID") or uuid.uuid4().hex
BUILD = Path(__file__).resolve().parents[1] / "build" / "test_stubs"
WIDTHS = range(1, 31)
# A 1-site frame alone fails pSD.k (0.62 x 0.36 = 0.223 < 0.25 um^2), exactly as the kit's
# own sg13g2_fill_1 does alone; in a row the pSD merges with the neighbours' and is clean.
ONE_SITE_ALONE = {"pSD.k": 1}


def _once(name, build):
    """Run build() -> JSON-able once per pytest run, shared by all xdist workers: the first
    worker runs it under a lock, the others read its result (one kit DRC, not one per worker)."""
    BUILD.mkdir(parents=True, exist_ok=True)
    cache = BUILD / f"{name}.{RUN_ID}.json"
    with open(BUILD / f"{name}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if not cache.exists():
            for old in BUILD.glob(f"{name}.*.json"):
                old.unlink()
            cache.write_text(json.dumps(build()))
        return json.loads(cache.read_text())


def _replace(ly, c, layer, pick, new):
    """Replace the shapes of `layer` that `pick` selects by new(old DBox)."""
    li = ly.layer(*T.LAYERS[layer])
    olds = [s for s in c.shapes(li).each() if pick(s.dbbox())]
    assert olds, f"damage found nothing on {layer}"
    for s in olds:
        b = s.dbbox()
        c.shapes(li).erase(s)
        c.shapes(li).insert(new(b))


def _top(b):
    return b.bottom > T.HEIGHT / 2


def _rail_short(ly, c):      # VDD rail stops 0.05 short of both edges
    for layer in ("Metal1", "Metal1.pin"):
        _replace(ly, c, layer, _top, lambda b: db.DBox(b.left + 0.05, b.bottom, b.right - 0.05, b.top))


def _welltie_short(ly, c):   # N+ well-tie strip stops 0.1 short of both edges
    _replace(ly, c, "Activ", _top, lambda b: db.DBox(b.left + 0.1, b.bottom, b.right - 0.1, b.top))


def _nwell_low(ly, c):       # NWell bottom 0.45 lower: too close to a neighbour's NMOS
    _replace(ly, c, "NWell", lambda b: True, lambda b: db.DBox(b.left, b.bottom - 0.45, b.right, b.top))


def _nwell_in(ly, c):        # NWell edges moved 0.1 inwards on both sides
    _replace(ly, c, "NWell", lambda b: True, lambda b: db.DBox(b.left + 0.1, b.bottom, b.right - 0.1, b.top))


# damage -> (rule the kit must report, arrangements that must report it, clean when alone?)
# The brief's "rail 0.40 wide" and "NWell bottom moved 0.1" are NOT DRC errors (the kit deck
# has no notch rule for those steps); test_template.py catches them by measurement instead.
SIDES = ("inv_left", "inv_right", "dff_left", "dff_right", "self")
DAMAGES = {
    "rail_short": (_rail_short, "M1.b", SIDES, True),
    "welltie_short": (_welltie_short, "Act.b", SIDES, False),
    "nwell_low": (_nwell_low, "NW.d", ("inv_left", "inv_right", "dff_left", "rows_vdd", "rows_vss"), True),
    "nwell_in": (_nwell_in, "NW.e", SIDES, False),
}
DAMAGE_SITES = 4


def _damaged(name, fn):
    ly = db.Layout()
    ly.dbu = T.DBU
    c = ly.create_cell(name)
    draw_frame(ly, c, DAMAGE_SITES)
    fn(ly, c)
    out = BUILD / "gds" / f"{name}.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))
    return out


def _check(name, cells):
    res, drc = check_cells(cells, BUILD / name)
    print(f"DRC {name}: {len(cells)} cells, {drc.seconds:.1f} s")
    return res


@pytest.fixture(scope="module")
def width_run():
    return _once("widths", _width_run)


def _width_run():
    cells = [(make_stub(f"stub_{n}", n, BUILD / "gds" / f"stub_{n}.gds"), f"stub_{n}") for n in WIDTHS]
    cells += [(_damaged(f"dmg_{k}", fn), f"dmg_{k}") for k, (fn, *_) in DAMAGES.items()]
    return _check("widths", cells)


@pytest.mark.parametrize("sites", WIDTHS)
def test_stub_width_clean_everywhere(width_run, sites):
    got = width_run[f"stub_{sites}"]
    assert set(got) == set(ARRANGEMENTS)
    want = {a: {} for a in ARRANGEMENTS}
    if sites == 1:
        want["alone"] = ONE_SITE_ALONE
    assert got == want


@pytest.mark.parametrize("damage", sorted(DAMAGES))
def test_damaged_frame_is_caught_in_abutment(width_run, damage):
    _, rule, arrs, clean_alone = DAMAGES[damage]
    got = width_run[f"dmg_{damage}"]
    for arr in arrs:
        assert got[arr].get(rule, 0) > 0, (arr, got[arr])
    if clean_alone:
        # only the abutment arrangements can see this damage: they earn their place
        assert got["alone"] == {}, got["alone"]


def _lab_cells():
    from olkeep.lab import all_labs, load_lab
    return [(lab, c.name) for lab in all_labs() for c in load_lab(lab).cells]


@pytest.fixture(scope="module")
def lab_run():
    return _once("labs", _lab_run)


def _lab_run():
    from olkeep.stub import stub_sites
    cells, sites = [], {}
    for lab, name in _lab_cells():
        sites[name] = stub_sites(lab, name)
        cells.append((make_stub(name, sites[name], BUILD / "labs" / f"{name}.gds"), name))
    return {"res": _check("labs", cells), "sites": sites}


def test_every_lab_has_cells():
    assert len(_lab_cells()) >= 6


@pytest.mark.parametrize("lab,name", _lab_cells())
def test_lab_stub_clean_everywhere(lab_run, lab, name):
    res, sites = lab_run["res"], lab_run["sites"]
    assert sites[name] >= 1
    assert res[name] == {a: {} for a in ARRANGEMENTS}
