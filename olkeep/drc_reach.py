"""How far the kit's DRC rules reach, read from its rule decks (never retyped).

A rule whose check relates shapes up to d um apart (a space, a latch-up tie distance, a
sizing) can see across the gap between two arrangements in one DRC layout, so that gap
must exceed the longest reach of every rule that can fire on the layers drawn there.
Read from the decks that run_drc.py runs with --no_density (the table decks and the
maximal deck; density and antenna decks excluded, as those runs exclude them):

- a rule block runs from its start (`logger.info("Executing rule ...")` in the table decks,
  `-> do` in the maximal deck) to its `.output("RULE", ...)` call;
- its reach is the largest length in that block: a `N.um` literal or a value the block
  takes from the kit's rule table (`drc_rules['LU_b']`), whichever is larger (a width
  condition counts too: the gap only grows);
- it can fire only if the layer its check starts from (the first receiver of a method call
  in the block) is drawn: identifiers are followed through the decks' assignments down to
  `get_polygons(L, D)` / `source.polygons("L/D")`; a rule whose layer cannot be traced is
  assumed to fire (the gap only grows);
- a rule whose message speaks of area takes no length from the rule table.
"""
import json
import re
from dataclasses import dataclass
from functools import lru_cache

from . import kit

_BASE = (re.compile(r"^\s*(\w+)\s*=\s*get_polygons\((\d+),\s*(\d+)\)", re.M),
         re.compile(r"^\s*(\w+)\s*=\s*source\.polygons\(\"(\d+)/(\d+)\"\)", re.M))
_ASSIGN = re.compile(r"^\s*(\w+)\s*=(?!=)\s*(.+)$", re.M)
_OUTPUT = re.compile(r"\.output\(\s*['\"]([^'\"]+)['\"]\s*,\s*(['\"])(.*?)\2", re.S)
_AREA = re.compile(r"area|²|um2", re.I)   # a rule of area: its table value is no length
_UM = re.compile(r"(?<![\w.])(\d+(?:\.\d+)?)\.um\b(?!2)")
_RULE_VALUE = re.compile(r"(\w+)\s*=\s*drc_rules\[['\"](\w+)['\"]\]")
_IDENT = re.compile(r"\b[A-Za-z_]\w*\b")
_START = re.compile(r"Executing rule|->\s*(?:\([^)]*\))?\s*do\b")
_RECEIVER = re.compile(r"\b([A-Za-z_]\w*)\.\w+\(")


@dataclass(frozen=True)
class Rule:
    name: str
    deck: str
    reach_um: float
    layers: frozenset      # (layer, datatype) it derives from


@lru_cache(maxsize=1)
def rules():
    """Every rule of the --no_density run with its reach and base layers."""
    decks = kit.drc_rule_decks()
    texts = {p.name: p.read_text() for p in decks["definitions"] + decks["rules"]}
    values = json.loads(decks["table"].read_text())["drc_rules"]
    base, deps = {}, {}
    for t in texts.values():
        for rx in _BASE:
            for m in rx.finditer(t):
                base[m.group(1)] = (int(m.group(2)), int(m.group(3)))
        for m in _ASSIGN.finditer(t):
            deps.setdefault(m.group(1), set()).update(_IDENT.findall(m.group(2)))
    layers_of = _closure(base, deps)
    out = []
    for p in decks["rules"]:
        out += _rules_in(p.name, texts[p.name], values, layers_of)
    return out


def _closure(base, deps):
    memo = {}

    def of(name, seen=()):
        if name in memo:
            return memo[name]
        if name in base:
            return {base[name]}
        if name in seen or name not in deps:
            return set()
        got = set().union(*(of(d, seen + (name,)) for d in deps[name])) if deps[name] else set()
        memo[name] = got
        return got
    return of


def _rules_in(deck, text, values, layers_of):
    out, start = [], 0
    for m in _OUTPUT.finditer(text):
        region = text[start:m.start()]
        start = m.end()
        begins = list(_START.finditer(region))
        block = region[begins[-1].start():] if begins else region
        lengths = [float(x) for x in _UM.findall(block)]
        for _, key in ([] if _AREA.search(m.group(3)) else _RULE_VALUE.findall(block)):
            v = values.get(key)
            if isinstance(v, (int, float)) and not isinstance(v, bool):
                lengths.append(float(v))
        out.append(Rule(m.group(1), deck, max(lengths, default=0.0), _primary(block, layers_of)))
    return out


def _primary(block, layers_of):
    """Base layers of the first layer-valued receiver in the block (empty if none)."""
    for m in _RECEIVER.finditer(block):
        got = layers_of(m.group(1))
        if got:
            return frozenset(got)
    return frozenset()


def longest_reach(drawn_layers):
    """(reach um, [rules at that reach]) over rules that can fire on drawn_layers."""
    drawn = set(drawn_layers)
    live = [r for r in rules() if not r.layers or r.layers & drawn]
    far = max((r.reach_um for r in live), default=0.0)
    return far, sorted({r.name for r in live if r.reach_um == far})
