"""What a block router reads from the kit's tech LEF: routing tracks and fixed via definitions.

Numbers come from the LEF text itself (kit.tech_lef()), never retyped here.
"""
import re
from dataclasses import dataclass
from functools import lru_cache

from . import kit


@dataclass(frozen=True)
class Tracks:
    layer: str
    direction: str      # HORIZONTAL or VERTICAL
    pitch: float
    offset: float
    width: float


@dataclass(frozen=True)
class ViaDef:
    name: str
    default: bool
    rects: dict         # layer -> ((x1, y1, x2, y2), ...) in um, via-centred

    def cuts(self, cut_layer):
        return len(self.rects.get(cut_layer, ()))


def _blocks(text, kind):
    """(name, header-rest, body) of every `kind NAME ... END NAME` block (case-insensitive kind)."""
    out, cur = [], None
    for line in text.splitlines():
        words = line.split()
        if cur is None:
            # a header has no ';' (`LAYER x INTEGER ;` in PROPERTYDEFINITIONS is no block)
            if len(words) >= 2 and words[0].upper() == kind.upper() and ";" not in words:
                cur = (words[1], " ".join(words[2:]), [])
        elif words[:2] == ["END", cur[0]]:
            out.append((cur[0], cur[1], "\n".join(cur[2])))
            cur = None
        else:
            cur[2].append(line)
    return out


@lru_cache(maxsize=None)
def _text(path=None):
    return open(path or kit.tech_lef()).read()


@lru_cache(maxsize=None)
def tracks(layer, path=None) -> Tracks:
    for name, _, body in _blocks(_text(path), "LAYER"):
        if name == layer:
            def val(key):
                m = re.search(rf"^\s*{key}\s+(\S+)\s*;", body, re.M)
                if not m:
                    raise KeyError(f"{key} of {layer} not in the tech LEF")
                return m.group(1)
            return Tracks(layer, val("DIRECTION").upper(), float(val("PITCH")),
                          float(val("OFFSET")), float(val("WIDTH")))
    raise KeyError(f"layer {layer} not in the tech LEF")


@lru_cache(maxsize=None)
def vias(path=None):
    """Every fixed VIA definition, in LEF order."""
    out = []
    for name, rest, body in _blocks(_text(path), "VIA"):
        rects, layer = {}, None
        for line in body.splitlines():
            m = re.match(r"\s*LAYER\s+(\S+)\s*;", line)
            if m:
                layer = m.group(1)
                rects.setdefault(layer, ())
                continue
            m = re.match(r"\s*RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*;", line)
            if m and layer:
                rects[layer] += (tuple(float(v) for v in m.groups()),)
        out.append(ViaDef(name, "DEFAULT" in rest.upper(), rects))
    return out


def default_vias(below, cut, above, path=None):
    """The single-cut DEFAULT vias from `below` to `above`: the candidates a router tries at a pin."""
    return [v for v in vias(path) if v.default and v.cuts(cut) == 1
            and set(v.rects) == {below, cut, above}]
