"""Pins of lab cells the block's router could not reach, read from the stage logs, and
explained by olkeep/access.py's on-track Via1 measure of the cell's GDS.

Each comes back as (cell, pin, instance, why): information for the cell generator. Cells are
never edited by hand to get around it."""
import re
from functools import lru_cache
from dataclasses import dataclass
from pathlib import Path

# [ERROR DRT-0073] No access point for inst/pin (master).  and GRT/DRT warnings naming a pin
_PIN = re.compile(r"\[(ERROR|WARNING) ((?:DRT|GRT)-\d+)\] (.*?)\b([\w\[\].]+)/([\w\[\]]+)\b(.*)")


@dataclass
class Pin:
    cell: str
    pin: str
    inst: str
    why: str


def unreachable(log_dir, insts):
    """[Pin] named by router errors/warnings in log_dir/{grt,route}.log, lab cells only."""
    cell_of = {i.name: i.cell for i in insts}
    out, seen = [], set()
    for stage in ("grt", "route"):
        f = Path(log_dir) / f"{stage}.log"
        if not f.exists():
            continue
        for line in f.read_text(errors="replace").splitlines():
            m = _PIN.search(line)
            if not m or not cell_of.get(m.group(4), "").startswith("olk_"):
                continue
            key = (m.group(4), m.group(5))
            if key not in seen:
                seen.add(key)
                why = f"{m.group(2)}: {m.group(3)}{m.group(4)}/{m.group(5)}{m.group(6)}".strip().rstrip(".")
                why += "; " + explain(cell_of[m.group(4)], m.group(5))
                out.append(Pin(cell_of[m.group(4)], m.group(5), m.group(4), why))
    return out


@lru_cache(maxsize=None)
def _access(cell):
    from ..access import measure_gds
    from ..build import CELLS
    gds = CELLS / f"{cell}.gds"
    return measure_gds(gds, [cell])[0] if gds.exists() else None


def explain(cell, pin):
    """Why a pin may be out of the router's reach, from the cell's drawn shapes."""
    a = _access(cell)
    p = next((p for p in a.pins if p.name == pin), None) if a else None
    if p is None:
        return "no access measure (no GDS or no labelled Metal1 pin)"
    if p.narrow:
        why = "no Via1 Metal1 enclosure fits the pin shape anywhere (narrow pin)"
    elif not p.points:
        why = "no on-track Via1 access point (Metal2 track x, Metal1 track y) on the pin"
    else:
        why = f"{len(p.points)} on-track Via1 access point(s) measured"
    return f"{why}; cell's own Metal2 blocks {a.blocked}/{a.tracks} Metal2 tracks over it"


def cell_access(cells):
    """{cell: [pins without an on-track Via1 access point]} for the lab cells named."""
    out = {}
    for c in sorted(cells):
        a = _access(c)
        if a is not None:
            out[c] = a.unreachable
    return out
