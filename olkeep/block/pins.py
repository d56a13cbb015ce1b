"""Pins of lab cells the block's router could not reach, read from the stage logs.

Each comes back as (cell, pin, instance, why): information for the cell generator. Cells are
never edited by hand to get around it."""
import re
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
                why = f"{m.group(2)}: {m.group(3)}{m.group(4)}/{m.group(5)}{m.group(6)}".strip()
                out.append(Pin(cell_of[m.group(4)], m.group(5), m.group(4), why))
    return out
