"""lab1 reference cells extracted with klayout-pex, on the extracted benches.

Sessions (each one ngspice deck per chunk of cells, cached by deck content so parallel
workers share them): mos_tt 27 C and mos_ss 125 C only, the CI corners (MISSION.md). The
setup invariant at mos_ff -40 C is asserted outside CI: `make all` grades every reference at
every corner and exits non-zero on a failed setup_ff_m40 row, and `make sweep` exits
non-zero when a cell fails setup at mos_ff -40 C (both via extracted.setup_verdict).
"""
import pytest

from olkeep import pex, unmet
from olkeep.bench import versus
from olkeep.bench import extracted as ex
from olkeep.bench.damage import disconnect_drain
from olkeep.build import build_lab
from olkeep.lab import load_lab

LAB = load_lab("lab1")
NAMES = [c.name for c in LAB.cells]
KEEPERS = [n for n in NAMES if n.endswith("_k")]


@pytest.fixture(scope="module")
def built():
    info = build_lab("lab1")
    bad = {k: v["error"] for k, v in info.items() if "error" in v}
    assert not bad, bad
    return info


@pytest.fixture(scope="module")
def items(built):
    """Every lab 1 cell extracted, and the kit counterparts (tt 27 C only)."""
    return ex.lab_items("lab1", pex=True, schematic=False, kit_cells=True, jobs=2)


def _session(items, corner, temp):
    rs = ex.run_corner(items, corner, temp, jobs=2, tag=f"test_{corner}_{temp}")
    return {r.cell: r for r in rs}


@pytest.fixture(scope="module")
def tt27(items):
    return _session(items, "mos_tt", 27)


@pytest.fixture(scope="module")
def ss125(items):
    return _session([it for it in items if it.lab], "mos_ss", 125)


@pytest.mark.parametrize("name", NAMES)
def test_extraction_passes_kpex_check(built, name):
    p = pex.extract_lab_cell(LAB, name)
    assert p.check_ok, (name, p.mode, p.rc_check_log)
    assert p.lvs_match, name
    assert p.mode in ("RC", "CC")
    assert p.resistors > 0 or p.mode == "CC"
    assert "dyn" in p.probes and p.caps > 0


@pytest.mark.parametrize("name", NAMES)
def test_typical_function_delay_energy(tt27, name):
    r = tt27[name]
    assert r.ok, r.failures
    assert 30 < r.eval_ps < 500 and 30 < r.pre_ps < 500, (r.eval_ps, r.pre_ps)
    # switching a cycle costs at least the load's CV^2
    load = LAB.cell(name).params["load_fF"]
    assert r.e_sw_fJ > load * 1.2 ** 2 > r.e_low_fJ, (r.e_sw_fJ, r.e_low_fJ)
    assert 0 < r.leak_nW < 1000


@pytest.mark.parametrize("name", NAMES)
def test_data_arc_and_pin_capacitance(tt27, name):
    """Every data pin's arc (CLK high, the others enabling) evaluates; pin charges are real."""
    r = tt27[name]
    assert r.ok, r.failures
    assert 20 < r.data_ps < 500 and r.data_arc, (r.data_ps, r.data_arc)
    assert 0.5 < r.cin_fF < 10 and 0.5 < r.clk_fF < 20, (r.cin_fF, r.clk_fF)
    kit = tt27[versus.counterpart(name)]
    assert kit.ok and 0.5 < kit.cin_fF < 10, (kit.failures, kit.cin_fF)


UNMET_IDS = {r["id"] for r in unmet.rows()}
TARGETS = [(n, w) for n in NAMES for w in ("data", "clk")]


@pytest.mark.parametrize("name,which", TARGETS, ids=[f"{n}-{w}" for n, w in TARGETS])
def test_against_kit(tt27, name, which):
    """data->X <= 0.6 and CLK->X <= 0.9 of the kit counterpart's worst arc at equal data-input
    capacitance (issue 14). A target listed in UNMET.md must still be unmet (then its row is
    right); every other one is asserted met."""
    (v,) = versus.compare({k: r for k, r in tt27.items()}, [name])
    rid = f"report lab1.md: {versus.target_id(name, v.kit, which)}"
    if rid in UNMET_IDS:
        assert not v.met(which), f"met now ({v.ratio(which):.2f}): remove the UNMET.md row {rid}"
    else:
        assert v.met(which), (name, which, v.ratio(which), v.cin_fF, v.kit_cin_fF)


@pytest.mark.parametrize("name", NAMES)
def test_hold_at_slow_125C(ss125, name):
    """dyn above the output inverter's VM (measured at ss/125) at the end of the hold window."""
    r = ss125[name]
    assert r.ok, r.failures
    assert 300 < r.vm_mV < 900, r.vm_mV
    assert r.hold_margin_mV > 0, (name, r.hold_margin_mV, r.hold_cross_ns)


@pytest.mark.parametrize("name", KEEPERS)
def test_no_keeper_twin_fails_keeper_period(ss125, name):
    twin = ss125[name[:-2] + "_nk"]
    assert twin.extra_margin_mV["keeper_period"] < 0, twin.extra_margin_mV
    assert ss125[name].hold_margin_mV > 0


def test_damaged_keeper_drain_fails_hold(built, ss125):
    """The and2 keeper cell with the keeper PMOS drain cut from dyn (Activ strip next to its
    gate, found via kpex's LVS cross-reference) must fail the 125 C hold test."""
    name = "olk_dom_and2_k"
    ref = pex.extract_lab_cell(LAB, name)
    gds, area = disconnect_drain(built[name]["gds"], name, ref.lvsdb, "PK", "dyn",
                                 pex.BUILD / "damaged" / f"{name}_keeper_drain_cut.gds")
    assert area > 0
    dam = pex.extract_lab_cell(LAB, name, gds=gds, tag=f"damaged_{name}")
    assert not dam.lvs_match                   # LVS sees the damage too
    it = ex.lab_item(LAB, name, ex.pex_netlist(dam))
    it.key = name + ":damaged"
    # its own session: the damaged netlist's subckt has the reference's name
    (r,) = ex.run_session([it], "mos_ss", 125, tag="test_damaged_keeper")
    assert ss125[name].hold_margin_mV > 0
    assert r.hold_margin_mV < 0, r.hold_margin_mV          # nan fails too
