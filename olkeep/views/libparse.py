"""A small Liberty reader: enough to read the kit's corners, indices and tables, and our own
files back in the tests.

    parse(text) -> Group('library', [name], attrs, groups)
    Group.find(kind, name=None), Group.all(kind), Group.attr(key)
    table(group) -> (index_1, index_2, values as a list of rows)
"""
import re
from dataclasses import dataclass, field

_TOKEN = re.compile(r'"(?:[^"\\]|\\.)*"|/\*.*?\*/|//[^\n]*|\\\n|[{}();:,]|[^\s{}();:,"]+', re.S)


@dataclass
class Group:
    kind: str
    names: list
    attrs: list = field(default_factory=list)     # [(key, value or [values])]
    groups: list = field(default_factory=list)

    @property
    def name(self):
        return self.names[0] if self.names else ""

    def attr(self, key, default=None):
        for k, v in self.attrs:
            if k == key:
                return v
        return default

    def all(self, kind):
        return [g for g in self.groups if g.kind == kind]

    def find(self, kind, name=None):
        for g in self.groups:
            if g.kind == kind and (name is None or g.name == name):
                return g
        return None


def _tokens(text):
    for t in _TOKEN.findall(text):
        if t.startswith(("/*", "//")) or t == "\\\n":
            continue
        yield t


def _unquote(t):
    return t[1:-1] if t.startswith('"') else t


def parse(text):
    toks = list(_tokens(text))
    pos = 0

    def group_or_attr():
        nonlocal pos
        key = toks[pos]
        pos += 1
        if toks[pos] == ":":                       # simple attribute
            pos += 1
            val = []
            while toks[pos] != ";":
                val.append(toks[pos])
                pos += 1
            pos += 1
            return ("attr", key, _unquote(" ".join(val)))
        if toks[pos] != "(":
            raise ValueError(f"Liberty: expected ':' or '(' after {key!r} at token {pos}")
        pos += 1
        args = []
        while toks[pos] != ")":
            if toks[pos] != ",":
                args.append(_unquote(toks[pos]))
            pos += 1
        pos += 1
        if pos < len(toks) and toks[pos] == "{":
            pos += 1
            g = Group(key, args)
            while toks[pos] != "}":
                kind, *rest = group_or_attr()
                if kind == "attr":
                    g.attrs.append((rest[0], rest[1]))
                else:
                    g.groups.append(rest[0])
            pos += 1
            return ("group", g)
        if pos < len(toks) and toks[pos] == ";":
            pos += 1
        return ("attr", key, args)                 # complex attribute: key (a, b, ...)

    kind, *rest = group_or_attr()
    if kind != "group":
        raise ValueError("Liberty: the file does not start with a group")
    return rest[0]


def floats(s):
    return [float(x) for x in re.split(r"[,\s]+", s.strip()) if x]


def table(g):
    """(index_1, index_2, rows) of a table group (index_2 empty for 1-D tables)."""
    i1 = floats(g.attr("index_1", [""])[0]) if g.attr("index_1") else []
    i2 = floats(g.attr("index_2", [""])[0]) if g.attr("index_2") else []
    rows = [floats(r) for r in g.attr("values", [])]
    return i1, i2, rows
