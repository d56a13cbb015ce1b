"""Every lab 4-6 cell stores D correctly over the data sequence on the schematic bench."""
import pytest

from olkeep.bench import flop
from olkeep.lab import load_lab

DUTS = {d.name: d for d in flop.lab_duts()}


@pytest.mark.parametrize("name", sorted(DUTS))
def test_cell_functions(name):
    r = flop.simulate(DUTS[name])
    assert r.ok, "\n".join(r.failures)
    # both output edges happened and took a physical time
    assert 0 < r.tcq_rise_ps < 1000 and 0 < r.tcq_fall_ps < 1000
    assert set(r.energy_fJ) == {"0->0", "0->1", "1->0", "1->1"}
    # a data change costs more than holding the same value
    tot = r.energy_total()
    assert min(tot["0->1"], tot["1->0"]) > max(tot["0->0"], tot["1->1"])


def test_transistor_counts_match_lab_yaml():
    for lab in flop.FLOP_LABS:
        for lc in load_lab(lab).cells:
            assert lc.params["transistors"] == len(flop.load_cell(lab, lc.name).devices), lc.name


def test_bench_catches_a_broken_cell(tmp_path):
    """A TGMS copy whose slave pass gate never opens (clock and its complement
    swapped on TG3) must fail the function check: the bench can fail."""
    import dataclasses
    good = DUTS["olk_tgms_dff"]
    text = good.include.read_text().replace("XMN5 s1 CLK m2", "XMN5 s1 CLK_N m2") \
        .replace("XMP5 s1 CLK_N m2", "XMP5 s1 CLK m2")
    assert text != good.include.read_text()
    bad = tmp_path / "bad.inc"
    bad.write_text(text)
    r = flop.simulate(dataclasses.replace(good, include=bad))
    assert not r.ok


def test_kit_flop_on_same_bench():
    r = flop.simulate(flop.kit_dut("sg13g2_dfrbp_1"))
    assert r.ok, "\n".join(r.failures)


def test_setup_hold_search_brackets_a_boundary():
    """One coarse n-section round on the reference flop: the search finds a pass/fail
    boundary (it raises if every copy passes or the outcome is not monotonic)."""
    setup, hold, per = flop.setup_hold(DUTS["olk_tgms_dff"], rounds=1)
    assert 0 < setup < 400
    assert -300 < hold < setup
    assert set(per) == {("setup", 0), ("setup", 1), ("hold", 0), ("hold", 1)}
