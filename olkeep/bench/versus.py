"""Each domino cell against its kit counterpart on one bench (issue 14): the ratios and the
report lines that state the targets.

Counterparts: AND2/AND3/BUF (and lab 2's footless AND2) vs sg13g2_and2_1, OR2/OR4/AO22 vs
sg13g2_or4_1. data->X (a data pin rising with CLK high, the others enabling; worst pin) must be
at most DATA_AIM of the kit's worst A->X arc, CLK->X at most CLK_AIM, at equal data-input
capacitance: our worst data pin takes at most the kit's worst pin's charge on the same bench
(both measured, rising edge, in their sensitised arcs). A ratio with more capacitance than the
kit's is not at equal capacitance and counts as not met.
"""
import math
from dataclasses import dataclass

from ..unmet import NOT_MET

COUNTERPART = {"and": "sg13g2_and2_1", "buf": "sg13g2_and2_1", "or": "sg13g2_or4_1", "ao": "sg13g2_or4_1"}
KIT_FUNCTION = {"sg13g2_and2_1": "X = A & B", "sg13g2_or4_1": "X = A | B | C | D"}
AIM = {"data": 0.6, "clk": 0.9}


def counterpart(name):
    """olk_dom_and3_k -> sg13g2_and2_1 (the family is the third word of the name)."""
    family = name.split("_")[2]
    return next(v for k, v in COUNTERPART.items() if family.startswith(k))


@dataclass
class Versus:
    cell: str
    kit: str
    data_ps: float
    data_arc: str
    clk_ps: float
    kit_ps: float          # the kit's worst arc (rise or fall)
    cin_fF: float
    kit_cin_fF: float
    e_data_fJ: float
    e_clk_fJ: float
    kit_e_fJ: float
    clk_fF: float

    def ratio(self, which):
        return (self.data_ps if which == "data" else self.clk_ps) / self.kit_ps

    def equal_cap(self):
        return self.cin_fF <= self.kit_cin_fF

    def met(self, which):
        return self.ratio(which) <= AIM[which] and self.equal_cap()     # nan fails


def compare(results, cells):
    """[Versus] of lab cells from {key: Result} holding each cell's and each kit cell's
    extracted result (keys '<name>:RC' or ':CC')."""
    by_cell = {r.cell: r for r in results.values() if r.kind != "schematic"}
    out = []
    for name in cells:
        r, k = by_cell.get(name), by_cell.get(counterpart(name))
        if r is None or k is None:
            continue
        out.append(Versus(name, k.cell, r.data_ps, r.data_arc, r.eval_ps, max(k.eval_ps, k.fall_ps),
                          r.cin_fF, k.cin_fF, r.e_data_fJ, r.e_sw_fJ, k.e_sw_fJ, r.clk_fF))
    return out


def target_id(cell, kit, which):
    """The words that name a target (olkeep.unmet reads them between the parentheses)."""
    arc = "data->X" if which == "data" else "CLK->X"
    return (f"extracted {cell} {arc} <= {AIM[which]} x extracted {kit} worst arc at equal "
            f"data-input capacitance, tt 27 C")


def target_line(v, which):
    why = "" if v.equal_cap() else (f"; not at equal capacitance: data pin {v.cin_fF:.2f} fF over "
                                    f"the kit's {v.kit_cin_fF:.2f} fF")
    delay = v.data_ps if which == "data" else v.clk_ps
    verdict = "**met**" if v.met(which) else NOT_MET
    return (f"Target ({target_id(v.cell, v.kit, which)}): {delay:.1f} ps vs {v.kit_ps:.1f} ps: "
            f"ratio {v.ratio(which):.3f}{why}: {verdict}.")


def table(vs):
    lines = ["| cell | kit | data->X ps (late pin) | CLK->X ps | kit worst ps | data / kit | CLK / kit | "
             "data pin fF (ours / kit) | CLK pin fF | E data cycle fJ | E CLK cycle fJ | kit E toggle fJ |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for v in vs:
        f = lambda x, fmt="{:.1f}": "-" if x is None or (isinstance(x, float) and math.isnan(x)) else fmt.format(x)
        lines.append(f"| {v.cell} | {v.kit} | {f(v.data_ps)} ({v.data_arc}) | {f(v.clk_ps)} | {f(v.kit_ps)} | "
                     f"{v.ratio('data'):.2f} | {v.ratio('clk'):.2f} | {f(v.cin_fF, '{:.2f}')} / "
                     f"{f(v.kit_cin_fF, '{:.2f}')} | {f(v.clk_fF, '{:.2f}')} | {f(v.e_data_fJ)} | "
                     f"{f(v.e_clk_fJ)} | {f(v.kit_e_fJ)} |")
    return lines
