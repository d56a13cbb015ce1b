"""What each pin of a lab cell is, from its CDL and lab.yaml: direction, use, clock.

    roles(lab, name) -> Roles
    built_cells(labs=None, jobs=None) -> [(lab, name, gds)] of every reference cell that builds
"""
from dataclasses import dataclass, field
from pathlib import Path

from ..bench.domino import CLOCKS as DOMINO_CLOCKS, parse_function
from ..lab import all_labs, load_cell, load_lab
from ..template import RAIL_NETS

CLOCK_PINS = ("CLK", "CLKD", "CLK_N")
FLOP_OUTPUTS = ("Q", "Q_N")
SUPPLY_USE = {RAIL_NETS["top"]: "POWER", RAIL_NETS["bottom"]: "GROUND"}


@dataclass
class Roles:
    cell: str
    lab: str
    kind: str                 # domino | footless | ff | latch
    pins: list                # CDL order
    outputs: list
    inputs: list              # data inputs (no clock)
    clocks: list
    supplies: list
    function: dict = field(default_factory=dict)   # domino: {out: python expr}
    params: dict = field(default_factory=dict)

    def direction(self, pin):
        if pin in self.supplies:
            return "INOUT"
        return "OUTPUT" if pin in self.outputs else "INPUT"

    def use(self, pin):
        if pin in self.supplies:
            return SUPPLY_USE[pin]
        return "CLOCK" if pin in self.clocks else "SIGNAL"


def roles(lab, name):
    lb = load_lab(lab) if not hasattr(lab, "cells") else lab
    lc = lb.cell(name)
    cell = load_cell(lb, name)
    p = dict(lc.params)
    supplies = [q for q in cell.pins if q in SUPPLY_USE]
    clocks = [q for q in cell.pins if q in CLOCK_PINS]
    kind = p.get("kind")
    fn = {}
    if kind in ("ff", "latch"):
        outs = [q for q in cell.pins if q in FLOP_OUTPUTS]
    else:
        fn = parse_function(p["function"], cell.pins)
        outs = [q for q in cell.pins if q in fn]
        kind = "footless" if "CLKD" in clocks else "domino"
        if not set(clocks) <= set(DOMINO_CLOCKS):
            raise ValueError(f"{name}: domino clock pins {clocks} not in {DOMINO_CLOCKS}")
    inputs = [q for q in cell.pins if q not in outs + supplies + clocks]
    return Roles(name, lb.name, kind, list(cell.pins), outs, inputs, clocks, supplies, fn, p)


def built_cells(labs=None, jobs=None):
    """[(lab, cell, gds path)] for every reference cell olkeep.build builds (cached), in lab
    order: the cells the views are written for. Cells that do not build are left out (they
    are in UNMET.md through olkeep.unmet's build measure)."""
    from ..build import build_lab
    out = []
    for lab in labs or all_labs():
        for name, r in build_lab(lab, jobs).items():
            if "error" not in r:
                out.append((lab, name, Path(r["gds"])))
    return out
