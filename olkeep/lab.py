"""A lab folder: labs/<lab>/lab.yaml naming its cells, each with a CDL and a sizing sheet.

lab.yaml:  lab, title, cells: [{name, cdl?, sizing?, <params>...}]
cdl/sizing default to <name>.cdl / <name>.csv beside lab.yaml; every other key of a
cell entry (function, transistors, keeper, load_fF, ...) lands in LabCell.params.
"""
from dataclasses import dataclass, field
from pathlib import Path

import yaml

from .cdl import parse_cdl
from .netlist import InputError
from .sizing import apply_sizing

LABS_DIR = Path(__file__).resolve().parents[1] / "labs"


@dataclass
class LabCell:
    name: str
    cdl: Path
    sizing: Path
    params: dict = field(default_factory=dict)


@dataclass
class Lab:
    name: str
    title: str
    path: Path                      # the lab folder
    cells: list = field(default_factory=list)
    meta: dict = field(default_factory=dict)   # other top-level keys of lab.yaml

    def cell(self, name):
        for c in self.cells:
            if c.name == name:
                return c
        raise KeyError(f"{name} is not a cell of {self.name}")


def lab_dir(lab) -> Path:
    p = Path(lab)
    if p.name == "lab.yaml":
        p = p.parent
    return p if p.is_dir() else LABS_DIR / str(lab)


def load_lab(lab) -> Lab:
    d = lab_dir(lab)
    y = d / "lab.yaml"
    if not y.is_file():
        raise InputError(y, 0, "lab.yaml not found")
    raw = yaml.safe_load(y.read_text()) or {}
    if not isinstance(raw.get("cells"), list) or not raw["cells"]:
        raise InputError(y, 1, "lab.yaml needs a non-empty 'cells' list")
    cells, seen = [], set()
    for entry in raw["cells"]:
        if not isinstance(entry, dict) or "name" not in entry:
            raise InputError(y, 1, f"cell entry without a name: {entry!r}")
        e = dict(entry)
        name = e.pop("name")
        if name in seen:
            raise InputError(y, 1, f"cell {name} listed twice")
        seen.add(name)
        cells.append(LabCell(name, d / e.pop("cdl", f"{name}.cdl"),
                             d / e.pop("sizing", f"{name}.csv"), e))
    meta = {k: v for k, v in raw.items() if k not in ("lab", "title", "cells")}
    return Lab(str(raw.get("lab", d.name)), str(raw.get("title", "")), d, cells, meta)


def load_cell(lab, name):
    """Parsed and sized netlist.Cell for one cell of a lab."""
    lc = load_lab(lab).cell(name) if not isinstance(lab, Lab) else lab.cell(name)
    cell = parse_cdl(lc.cdl)
    if cell.name != name:
        raise InputError(lc.cdl, 1, f".SUBCKT is {cell.name}, lab.yaml calls it {name}")
    return apply_sizing(cell, lc.sizing)


def all_labs():
    """Lab folder names (lab1, lab2, ...) that hold a lab.yaml, in numeric order."""
    ds = [p.parent for p in LABS_DIR.glob("lab*/lab.yaml")]
    key = lambda p: (int(''.join(c for c in p.name if c.isdigit()) or 0), p.name)
    return [p.name for p in sorted(ds, key=key)]
