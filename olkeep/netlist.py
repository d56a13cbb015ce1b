"""The circuit as the rest of the flow sees it: a cell with pins and sized devices.

cdl.py builds it from a hand-written CDL, sizing.py fills W/L/fingers from the sizing sheet.
"""
from dataclasses import dataclass, field


@dataclass
class Device:
    name: str          # CDL instance name without the leading M, e.g. "N1"
    kind: str          # "nmos" | "pmos"
    model: str         # "sg13_lv_nmos" | "sg13_lv_pmos"
    d: str
    g: str
    s: str
    b: str
    w: float = 0.0     # total width, um
    l: float = 0.13    # um
    fingers: int = 1   # number of gate fingers (each w / fingers wide)
    line: int = 0      # line in the CDL, for messages


@dataclass
class Cell:
    name: str
    pins: list                       # pin order as in the .SUBCKT line
    devices: list = field(default_factory=list)
    path: str = ""

    def nets(self):
        out = set(self.pins)
        for d in self.devices:
            out |= {d.d, d.g, d.s, d.b}
        return out

    def device(self, name):
        return next(x for x in self.devices if x.name == name)


class InputError(ValueError):
    """Malformed lab input; the message names file and line."""

    def __init__(self, path, line, msg):
        super().__init__(f"{path}:{line}: {msg}")
        self.path, self.line, self.msg = str(path), line, msg
