"""Characterization targets: a lab reference cell or a kit cell, extracted with klayout-pex
(olkeep.pex) the same way, with its pins' roles.

    lab_target(lab, name, gds=None)   our cell (roles from its CDL and lab.yaml)
    kit_target(name)                  a kit cell, baseline only (roles from the kit Liberty)
"""
import re

from .. import pex
from ..bench.domino import _nots
from . import corners as C
from .char import Target
from .roles import roles

KIT_BASELINES = ("sg13g2_inv_1", "sg13g2_and2_1", "sg13g2_or4_1", "sg13g2_dfrbp_1")


def lab_target(lab, name, gds=None):
    return lab_target_from_pex(lab, name, pex.extract_lab_cell(lab, name, gds=gds))


def lab_target_from_pex(lab, name, p):
    """Our lab cell `name` on an extracted netlist p (a reference or a student's layout)."""
    ro = roles(lab, name)
    comp = {q: q[:-2] for q in ro.inputs if q.endswith("_N") and q[:-2] in ro.inputs}
    ties = {q: 0 for q in ro.inputs if q == "SLEEP"}
    inputs = [q for q in ro.inputs if q not in ties]
    return Target(name, ro.kind, p.wrapper, p.subckt, list(p.pins), ro.outputs, inputs, ro.clocks,
                  dict(ro.function), ties, p.netlist, comp)


def liberty_to_python(expr):
    """A Liberty function ('((A1*A2)+B1)', '!(A)') as the bench's python expression."""
    e = expr.replace("*", " & ").replace("+", " | ").replace("'", "")
    return "(" + _nots(e) + ")"


def kit_target(name):
    cell = C.kit_library("typ").find("cell", name)
    if cell is None:
        raise ValueError(f"{name} not in the kit Liberty")
    p = pex.extract_kit_cell(name)
    pins = {g.name: g for g in cell.all("pin")}
    outs = [q for q in p.pins if q in pins and pins[q].attr("direction") == "output"]
    clocks = [q for q in p.pins if q in pins and pins[q].attr("clock") == "true"]
    ff = cell.find("ff")
    ties = {}
    if ff is not None:
        # the kit flop's asynchronous pins held inactive (clear : "!RESET_B" -> RESET_B = 1)
        for attr in ("clear", "preset"):
            v = ff.attr(attr)
            if v:
                m = re.fullmatch(r"\(?\s*!\s*(\w+)\s*\)?", v)
                ties[m.group(1)] = 1 if m else 0
    ins = [q for q in p.pins if q in pins and q not in outs + clocks + list(ties)
           and pins[q].attr("direction") == "input"]
    fn = {} if ff is not None else {o: liberty_to_python(pins[o].attr("function")) for o in outs}
    kind = "ff" if ff is not None else "static"
    return Target(name, kind, p.wrapper, p.subckt, list(p.pins), outs, ins, clocks, fn, ties, p.netlist)
