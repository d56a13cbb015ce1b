"""The output node's own capacitance, as a transition table implies it and as klayout-pex
extracted it: why our tables of the kit's cells differ most at the smallest load.

An output's 20-80 % transition grows linearly with its load while the driving stack is the
same: tr(C) = k (C_own + C). The table's first two loads give k; C_own = tr(C0) / k - C0 is
the capacitance the output node carries itself (drains, wiring). Taken at the smallest input
slew, where the input edge adds least. The extracted netlist gives the wiring part directly:
the sum of its capacitors with a terminal on the output net.

    implied(rows of a transition table, loads) -> C_own pF
    wiring(netlist, net) -> pF
    without_caps(target) -> the same target on its extracted netlist with every capacitor
                            removed (devices with their layout junctions, wire resistance)
"""
import dataclasses
import re
from pathlib import Path

_UNIT = {"f": 1e-15, "p": 1e-12, "a": 1e-18, "n": 1e-9}


def implied(row, loads):
    """C_own (pF) from one table row tr(load): the first two loads' line through zero load."""
    k = (row[1] - row[0]) / (loads[1] - loads[0])
    return row[0] / k - loads[0]


def _farad(text):
    m = re.fullmatch(r"([-+\d.eE]+)([afpn]?)", text.strip().lower())
    return float(m.group(1)) * _UNIT.get(m.group(2), 1.0)


def wiring(netlist, net):
    """Sum (pF) of the extracted capacitors with one terminal on `net` (its pieces are named
    net, net.P0.nSD, net.$2.Metal1, ...) and the other off it."""
    on = lambda node: node == net or node.startswith(net + ".")
    total = 0.0
    for line in Path(netlist).read_text().splitlines():
        tok = line.split()
        if len(tok) >= 4 and tok[0][0] in "Cc" and on(tok[1]) != on(tok[2]):
            total += _farad(tok[3])
    return total * 1e12


def without_caps(t):
    """Target t on a copy of its extracted netlist without capacitors (written beside it):
    what its tables are with the devices alone, so C_own splits into devices and extraction."""
    src = Path(t.netlist)
    net = src.with_name(src.stem + "_nocap.spice")
    net.write_text("\n".join(l for l in src.read_text().splitlines() if not (l[:1] in "Cc" and len(l.split()) >= 4)) + "\n")
    inc = Path(t.include).with_name(Path(t.include).stem + "_nocap.inc")
    inc.write_text(Path(t.include).read_text().replace(str(src), str(net)))
    return dataclasses.replace(t, name=t.name + "_nocap", include=str(inc), netlist=str(net))
