"""Placer: known optima on hand-built cells, the independent checker, error paths, labs."""
import copy
import dataclasses

import pytest

from olkeep import template
from olkeep.netlist import Cell, Device
from olkeep import place as placemod
from olkeep.place import LADDER, PlaceError, check, fold, lower_bound, fingers_of, place


def nmos(name, d, g, s, w=0.5, nf=1):
    return Device(name, "nmos", "sg13_lv_nmos", d, g, s, "VSS", w=w, fingers=nf)


def pmos(name, d, g, s, w=0.5, nf=1):
    return Device(name, "pmos", "sg13_lv_pmos", d, g, s, "VDD", w=w, fingers=nf)


def inv():
    return Cell("inv", ["A", "Y", "VDD", "VSS"], [nmos("N0", "Y", "A", "VSS"), pmos("P0", "Y", "A", "VDD")])


def nand2():
    return Cell("nand2", ["A", "B", "Y", "VDD", "VSS"], [
        nmos("N0", "Y", "A", "x"), nmos("N1", "x", "B", "VSS"),
        pmos("P0", "Y", "A", "VDD"), pmos("P1", "Y", "B", "VDD")])


def domino_and2_keeper():
    # footed domino: precharge P, keeper P (gate = output), N stack A-B-foot, output inverter
    return Cell("dom_and2_k", ["CLK", "A", "B", "Y", "VDD", "VSS"], [
        pmos("PPRE", "dyn", "CLK", "VDD"), pmos("PKEEP", "dyn", "Y", "VDD", w=0.3),
        nmos("NA", "dyn", "A", "n1"), nmos("NB", "n1", "B", "n2"), nmos("NF", "n2", "CLK", "VSS"),
        nmos("NINV", "Y", "dyn", "VSS"), pmos("PINV", "Y", "dyn", "VDD")])


def rows_text(p, r):
    return [(v.device, v.gate) if k % 2 and v else v for k, v in enumerate(p.rows[r])]


def test_inverter_is_one_column():
    p = place(inv())
    assert (p.G, p.status) == (1, "OPTIMAL")
    assert p.sites == template.width_sites_x(template.EDGE_GATE) == 3
    assert p.rows["N"][1].gate == p.rows["P"][1].gate == "A"
    assert {p.rows["N"][0], p.rows["N"][2]} == {"Y", "VSS"}


def test_nand2_two_columns_shared_gates():
    p = place(nand2(), "C")
    assert p.G == 2 and p.lower_bound == p.sites == 4
    for k in (1, 3):  # both columns carry a gate in both rows, aligned
        assert p.rows["N"][k].gate == p.rows["P"][k].gate
    assert p.rows["P"][2] == "Y" or p.rows["P"][2] == "VDD"


def test_domino_and2_keeper():
    # N row: NA,NB,NF chain (3) + NINV shares VSS with NF -> 4 columns, no break.
    # P row: PKEEP(gate Y) cannot sit over any N gate -> needs its own column: G = 5.
    # Gates: CLK(1N,1P) A B dyn(1,1) Y(0,1) -> bound 5.
    p = place(domino_and2_keeper(), "C")
    assert p.status == "OPTIMAL" and p.G == 5
    assert p.lower_bound <= p.sites == template.width_sites(2 * 5 + 1)


def test_tight_stack_and_split_gates_narrow_the_domino():
    # N stack NA-NB-NF shares n1 and n2 with nothing else: 0.31 pitch, no contact there;
    # split columns put the N-only gates A, B under P fingers of other gates
    c = domino_and2_keeper()
    widths = {m: place(c, m).sites for m in LADDER}
    assert widths["ST"] <= widths["T"] <= widths["C"] and widths["ST"] <= widths["S"] <= widths["C"]
    assert widths["ST"] < widths["C"]
    p = place(c, "T")
    assert p.tight and all(p.rows[r][k] in {"n1", "n2"} for r, k in p.tight)


def test_wide_device_is_folded():
    c = Cell("wide", ["A", "Y", "VDD", "VSS"],
             [nmos("N0", "Y", "A", "VSS", w=2.0), pmos("P0", "Y", "A", "VDD", w=1.0)])
    assert fold(c.devices[0]) == 3  # 2.0 / 0.90
    p = place(c, "C")
    fs = [v for v in p.rows["N"][1::2] if v]
    assert len(fs) == 3 and all(abs(f.w - 2.0 / 3) < 1e-6 for f in fs)
    assert p.G == 3  # three N fingers share diffusion Y/VSS alternately, no breaks
    assert None not in p.rows["N"]


def test_lower_bound_counts_breaks():
    # two N devices with disjoint nets must be separated by a break column
    c = Cell("brk", ["A", "B"], [nmos("N0", "a", "A", "b"), nmos("N1", "c", "B", "d")])
    # 0.515 + 1.02 (break) + 0.515 = 2.05 um -> 5 sites
    assert lower_bound(fingers_of(c), "C") == 5
    p = place(c, "C")
    assert p.G == 3 and p.rows["N"][3] is None and p.sites == 5


def test_nonsupply_nets_are_general():
    # a "pmos" between two signal nets and an nmos tied to a signal-level rail
    c = Cell("tg", ["A", "B", "EN", "ENB"], [nmos("N0", "A", "EN", "B"), pmos("P0", "B", "ENB", "A")])
    p = place(c, "C")
    assert p.G == 2  # different gate nets cannot share a column
    q = place(c, "S")
    assert q.G == 1 and q.split(1)  # unless the poly is cut between the rows


def test_check_catches_corruption():
    c = nand2()
    p = place(c)
    check(p, c)
    q = copy.deepcopy(p)
    k = next(k for k in range(1, 2 * q.G, 2) if q.rows["N"][k])
    f = q.rows["N"][k]
    q.rows["N"][k] = dataclasses.replace(f, left=f.right, right=f.left)
    with pytest.raises(PlaceError):
        check(q, c)
    q = copy.deepcopy(p)
    q.rows["P"][1] = dataclasses.replace(q.rows["P"][1], gate="Z")
    with pytest.raises(PlaceError):
        check(q, c)
    q = copy.deepcopy(p)
    q.rows["N"][1] = None
    with pytest.raises(PlaceError):
        check(q, c)
    q = copy.deepcopy(p)
    q.xs[1] = q.xs[0] + template.TIGHT_PITCH     # Y/VDD are contacted: 0.51 at least
    with pytest.raises(PlaceError):
        check(q, c)


def test_unplaceable_device_names_it():
    c = inv()
    c.devices.append(Device("X9", "res", "rppd", "Y", "A", "VSS", "VSS", w=1.0))
    with pytest.raises(PlaceError, match="X9"):
        place(c)
    c = inv()
    c.devices[0].fingers = 8          # 0.5 um over 8 fingers < W_MIN
    with pytest.raises(PlaceError, match="N0"):
        place(c)


def test_unproven_optimum_is_unknown_not_optimal(monkeypatch):
    # many disjoint devices with a near-zero deterministic-time budget cannot be proven
    # optimal (a CP-SAT work count, the same on any machine)
    monkeypatch.setattr(placemod, "PROOF_DET", 0.001)
    devs = [nmos(f"N{i}", f"a{i}", f"g{i % 3}", f"b{i // 2}") for i in range(18)]
    devs += [pmos(f"P{i}", f"c{i}", f"g{i % 4}", f"b{i // 3}") for i in range(18)]
    with pytest.raises(placemod.ProofUnknown, match="hard: minimum width not proven"):
        place(Cell("hard", [], devs))
    # a whole model's proof is capped too (PROOF_UNITS), and so is a cell's budget
    monkeypatch.setattr(placemod, "PROOF_DET", 20.0)
    from olkeep.effort import Effort
    e = Effort(0.001)
    with pytest.raises(placemod.ProofUnknown, match="UNKNOWN"):
        placemod.prove(Cell("hard", [], devs), "ST", e)


# ---- brute force: an independent optimum for tiny cells ----

def _brute_G(cell):
    """Smallest G for which some assignment of columns/orientations obeys the rules."""
    import itertools
    fs = fingers_of(cell)
    for G in range(1, 2 * len(fs) + 1):
        for cols in itertools.product(range(G), repeat=len(fs)):
            pos = {}
            ok = True
            for f, c in zip(fs, cols):
                key = (f[2], c)
                if key in pos:
                    ok = False
                    break
                pos[key] = f
            if not ok:
                continue
            if any(pos[("nmos", c)][3] != pos[("pmos", c)][3]
                   for c in range(G) if ("nmos", c) in pos and ("pmos", c) in pos):
                continue
            for orient in itertools.product((0, 1), repeat=len(fs)):
                slot = {}
                good = True
                for f, c, o in zip(fs, cols, orient):
                    l, r = (f[4], f[5]) if o else (f[5], f[4])
                    for k, n in ((c, l), (c + 1, r)):
                        if slot.setdefault((f[2], k), n) != n:
                            good = False
                if good:
                    return G
    raise AssertionError("no placement")


@pytest.mark.parametrize("seed", range(12))
def test_optimum_matches_brute_force(seed):
    import random
    rnd = random.Random(seed)
    nets, gates = ["a", "b", "c", "VSS", "VDD"], ["g1", "g2", "g3"]
    devs = []
    for i in range(rnd.randint(2, 5)):
        mk = rnd.choice((nmos, pmos))
        d, s = rnd.sample(nets, 2)
        devs.append(mk(f"M{i}", d, rnd.choice(gates), s))
    c = Cell(f"rnd{seed}", [], devs)
    p = place(c, "C")   # model C is the slot model: every pitch a multiple of 0.51
    assert p.status == "OPTIMAL"
    assert p.sites == template.width_sites(2 * _brute_G(c) + 1)
    assert p.lower_bound <= p.sites
    for m in LADDER:    # richer models are never wider
        assert place(c, m).sites <= p.sites


# ---- every lab cell ----

def _lab_cells():
    from olkeep import lab
    return [(n, lc.name) for n in lab.all_labs() for lc in lab.load_lab(n).cells]


@pytest.mark.parametrize("lab_name,cell_name", _lab_cells())
def test_lab_cell_proven_optimal(lab_name, cell_name):
    from olkeep import lab
    cell = lab.load_cell(lab_name, cell_name)
    # lab 1/2 cells: every model proven within its deterministic budget. Labs 3-6: the
    # split-gate models (reports/placement.md has all four); a width the budget leaves
    # undecided is ProofUnknown, never an optimum (olk_ppi18_dff today)
    small = lab_name in ("lab1", "lab2")
    for m in LADDER if small else ("ST", "S"):
        try:
            p = place(cell, m)
        except placemod.ProofUnknown as e:   # no claim: the build refuses this model
            assert not small, e
            assert "UNKNOWN" in str(e) and cell_name in str(e)
            continue
        assert p.status == "OPTIMAL" and p.model == m
        assert p.lower_bound <= p.sites
        assert p.sites == template.width_sites_x(p.xs[-1]) or p.sites > template.width_sites_x(p.xs[-1])
        check(p, cell)
