"""Fixed geometry of a placement, and the poly and Metal1 choices the router picks from.

From a Placement (gate columns at x positions, in um) this computes what does not depend on
routing: Activ per finger, the poly of every gate over its Activ, the x of every contacted
diffusion node and the Metal1 rows its contacts fit. Then the choices: each gate part (the
poly of one column in one row, or of both rows when they carry one net) needs one contact
pad; a pad candidate is a 0.30 poly pad at a Metal1 node, on its line or offset so that its
edge is flush with the line, with the line drawn on to it. Candidates that break a poly rule
against Activ or fixed poly are dropped here; pairs of candidates that break Gat.b are listed
as conflicts for the router. Every distance is measured on boxes (Euclidean), as the kit
deck measures spacing.
"""
import math
from dataclasses import dataclass, field

from . import techlef
from . import template as T
from .place import Placement

HALF_L = T.GAT_L / 2
PAD_H = T.POLY_PAD / 2
PAD_OFFSET = round(PAD_H - HALF_L, 3)          # 0.085: pad edge flush with the line's edge
M1_CLOSE = T.M1_PAD_W + T.M1_S                # 0.44: two Metal1 pads nearer than this touch or clash
STRIP_CLOSE = T.M1_W + T.M1_S                 # 0.34: two strips nearer than this clash
EDGE_M1 = T.M1_PAD_W / 2 + 0.0                # pads stay inside the cell edge
M1_EDGE_MIN = T.X0 - T.M1_PAD_W / 2           # 0.13: Metal1 from the cell edge, as the v1 grid had
POLY_EDGE_MIN = T.GAT_S / 2                   # 0.09: poly from the cell edge (half Gat.b)
ROW_Y0 = {"N": T.N_ACT_Y0, "P": T.P_ACT_Y0}
JOG_MAX = 0.51                                # farthest pad from its line (one contacted pitch)


def snap(v):
    return T.snap(round(v / 0.005) * 0.005)


def box_dist(a, b):
    """Euclidean distance between two boxes (x1, y1, x2, y2); 0 when they touch or overlap."""
    dx = max(0.0, max(a[0], b[0]) - min(a[2], b[2]))
    dy = max(0.0, max(a[1], b[1]) - min(a[3], b[3]))
    return math.hypot(dx, dy)


def dist(sa, sb):
    return min(box_dist(a, b) for a in sa for b in sb)


def clash(sa, sb, same_net):
    """Two poly shape sets break Gat.b: nearer than GAT_S if of two nets (touching is a
    short); for one net, any two of their boxes facing each other across a gap below GAT_S
    (a notch in the merged shape)."""
    if not same_net:
        return dist(sa, sb) < T.GAT_S - 1e-9
    return any(0 < box_dist(a, b) < T.GAT_S - 1e-9 for a in sa for b in sb)


@dataclass
class Part:
    id: int
    col: int
    x: float
    net: str
    rows: tuple          # ('N',), ('P',) or ('N', 'P')
    fixed: list          # poly boxes drawn whatever the routing (over Activ, endcaps)


@dataclass
class Cand:
    id: int
    part: int
    x: float             # pad centre
    row: int             # index into T.M1_ROWS
    shapes: list         # poly boxes added when chosen (line extension, pad)
    cont: tuple          # the contact box (None for a bar)
    other: int = None    # a bar: the part it joins to `part`


@dataclass
class Geometry:
    p: Placement
    width: float
    activ: list                      # [(row, box)]
    parts: list
    cands: list
    conflicts: set                   # {(cand a, cand b)} a < b: not both
    diff: dict                       # (row, slot k) -> (x, [M1 row indices]) contacted nodes
    needs: set                       # nets that need Metal1
    xs_nodes: dict = field(default_factory=dict)   # M1 row index -> sorted node x list
    pins: set = field(default_factory=set)         # pin nets: their gate pads may sit on a Metal2 track


def _finger_boxes(p: Placement):
    """Activ per finger. Toward an abutted neighbour the box runs to that neighbour's gate
    centre, or stops Gat.d short of its poly when the neighbour is narrower; a chain end
    encloses its contact."""
    out = []
    for row in ("N", "P"):
        slots = p.rows[row]
        y0 = ROW_Y0[row]
        for k in range(1, len(slots), 2):
            f = slots[k]
            if f is None:
                continue
            x = p.xs[k // 2]
            ends = []
            for side in (-1, 1):
                j = k + 2 * side
                nb = slots[j] if 0 <= j < len(slots) else None
                if nb is None:
                    ends.append(x + side * T.GATE_TO_ACT_END)
                else:
                    xn = p.xs[j // 2]
                    ends.append(xn - side * (HALF_L + T.GAT_ACT_S) if nb.w < f.w - 1e-9 else xn)
            out.append((row, (snap(ends[0]), y0, snap(ends[1]), snap(y0 + f.w)), k))
    return out


def diff_x(p: Placement, row, k):
    """x of the contacts of the diffusion at even slot k."""
    slots = p.rows[row]
    left = slots[k - 1] if k > 0 else None
    right = slots[k + 1] if k + 1 < len(slots) else None
    if left is not None and right is not None:
        a, b = p.xs[k // 2 - 1], p.xs[k // 2]
        return T.snap(a + math.floor(round((b - a) / 2 / 0.005, 6)) * 0.005)
    if left is not None:
        return T.snap(p.xs[k // 2 - 1] + T.SLOT)
    return T.snap(p.xs[k // 2] - T.SLOT)


def _slot_w(p, row, k):
    ws = [f.w for j in (k - 1, k + 1) if 0 <= j < len(p.rows[row])
          for f in [p.rows[row][j]] if f is not None]
    return min(ws)


def contact_rows(row, w):
    y0 = ROW_Y0[row]
    lo, hi = y0 + T.CNT_ACT_ENC + T.CNT / 2, y0 + w - T.CNT_ACT_ENC - T.CNT / 2
    return [i for i, y in enumerate(T.M1_ROWS) if lo - 1e-9 <= y <= hi + 1e-9]


def needs_metal(p: Placement, pins):
    """Nets needing Metal1: on more than one diffusion or gate, or pins and rails."""
    where = {}
    for row in ("N", "P"):
        for k, s in enumerate(p.rows[row]):
            if k % 2 == 0 and s is not None and (row, k) not in p.tight:
                where.setdefault(s, []).append(("diff", row, k))
            if k % 2 == 1 and s is not None:
                where.setdefault(s.gate, []).append(("gate", row, k))
    rails = set(T.RAIL_NETS.values())
    return where, {n for n, locs in where.items() if len(locs) > 1 or n in pins or n in rails}


def build(p: Placement, pins) -> Geometry:
    width = T.snap(p.sites * T.SITE)
    fb = _finger_boxes(p)
    activ = [(row, b) for row, b, _ in fb]
    own = {(row, k): b for row, b, k in fb}
    where, needs = needs_metal(p, set(pins))
    diff = {}
    for row in ("N", "P"):
        for k in range(0, len(p.rows[row]), 2):
            n = p.rows[row][k]
            if n is None or (row, k) in p.tight or n not in needs:
                continue
            rs = contact_rows(row, _slot_w(p, row, k))
            if not rs:
                raise ValueError(f"{p.cell}: no contact row fits the diffusion of {n} at {row}{k}")
            diff[(row, k)] = (diff_x(p, row, k), rs)
    parts = _parts(p, own)
    g = Geometry(p, width, activ, parts, [], set(), diff, needs, pins=set(pins))
    _candidates(g, own)
    _nodes(g)
    return g


def _parts(p, own):
    parts = []
    for k in range(1, 2 * p.G, 2):
        fs = {r: p.rows[r][k] for r in ("N", "P") if p.rows[r][k] is not None}
        if not fs:
            continue
        x = p.xs[k // 2]
        boxes = {r: own[(r, k)] for r in fs}
        line = {r: (x - HALF_L, b[1] - T.GAT_ENDCAP, x + HALF_L, b[3] + T.GAT_ENDCAP) for r, b in boxes.items()}
        nets = {f.gate for f in fs.values()}
        if len(nets) == 1 and len(fs) == 2:
            full = (x - HALF_L, line["N"][1], x + HALF_L, line["P"][3])
            parts.append(Part(len(parts), k // 2, x, fs["N"].gate, ("N", "P"), [full]))
        else:
            for r, f in fs.items():
                parts.append(Part(len(parts), k // 2, x, f.gate, (r,), [line[r]]))
    return parts


def _candidates(g: Geometry, own):
    """Pad candidates per part; the invalid ones (poly or contact too near Activ, poly too
    near another part's fixed poly, outside the cell) are dropped."""
    acts = [b for _, b in g.activ]
    for part in g.parts:
        top_n = part.fixed[0][1] + T.GAT_ENDCAP  # N Activ bottom for N parts (unused)
        for ri, y in enumerate(T.M1_ROWS):
            if part.rows == ("N",):
                a = own_box(g, part, "N", own)
                if y - PAD_H < a[3] + T.GAT_ACT_S - 1e-9:
                    continue   # pads sit above an N gate's Activ
                ext = (part.x - HALF_L, a[3], part.x + HALF_L, y)
            elif part.rows == ("P",):
                a = own_box(g, part, "P", own)
                if y + PAD_H > a[1] - T.GAT_ACT_S + 1e-9:
                    continue
                ext = (part.x - HALF_L, y, part.x + HALF_L, a[1])
            else:
                an, ap = own_box(g, part, "N", own), own_box(g, part, "P", own)
                if not (an[3] < y < ap[1]):
                    continue
                ext = None
            for xp in _pad_xs(g, part):
                pad = (xp - PAD_H, y - PAD_H, xp + PAD_H, y + PAD_H)
                cont = (xp - T.CNT / 2, y - T.CNT / 2, xp + T.CNT / 2, y + T.CNT / 2)
                if pad[0] < POLY_EDGE_MIN - 1e-9 or pad[2] > g.width - POLY_EDGE_MIN + 1e-9:
                    continue
                if xp - T.M1_PAD_W / 2 < M1_EDGE_MIN - 1e-9 or xp + T.M1_PAD_W / 2 > g.width - M1_EDGE_MIN + 1e-9:
                    continue
                if dist([pad], acts) < T.GAT_ACT_S - 1e-9 or dist([cont], acts) < T.CNT_GAT_ACT_S - 1e-9:
                    continue
                shapes = [pad]
                if abs(xp - part.x) > PAD_OFFSET + 1e-9:   # a jog: poly bar from the line
                    shapes.append((min(xp, part.x) - HALF_L, y - HALF_L, max(xp, part.x) + HALF_L, y + HALF_L))
                    if dist(shapes[-1:], acts) < T.GAT_ACT_S - 1e-9:
                        continue
                if ext is not None and ext[3] > ext[1]:
                    # the line's own run up (down) to the pad: kept Gat.d from any Activ but
                    # its own, which it leaves from
                    e = (ext[0], ext[1] + T.GAT_ACT_S, ext[2], ext[3] - T.GAT_ACT_S) if part.rows == ("N",) \
                        else (ext[0], ext[1] + T.GAT_ACT_S, ext[2], ext[3] - T.GAT_ACT_S)
                    if e[3] > e[1] and dist([e], acts) < T.GAT_ACT_S - 1e-9:
                        continue
                    shapes.append(ext)
                d_own = dist([pad], part.fixed + ([ext] if ext else []))
                if 0 < d_own < T.GAT_S - 1e-9:
                    continue   # a notch between the pad and its own line
                if any(clash(shapes, o.fixed, o.net == part.net) for o in g.parts if o.id != part.id):
                    continue
                g.cands.append(Cand(len(g.cands), part.id, xp, ri, shapes, cont))
    _bars(g, acts, own)
    for a in g.cands:
        for b in g.cands:
            if a.id < b.id and {a.part, a.other} != {b.part, b.other}:
                if clash(a.shapes, b.shapes, g.parts[a.part].net == g.parts[b.part].net) or \
                        _cont_clash(a.cont, b.cont):
                    g.conflicts.add((a.id, b.id))
    for part in g.parts:
        if not any(part.id in (c.part, c.other) for c in g.cands):
            raise ValueError(f"{g.p.cell}: gate {part.net} at x={part.x} has no room for a contact pad")


def _cont_clash(ca, cb):
    """Two gate contacts nearer than Cnt.b break it whatever their nets: overlapping ones
    merge into a contact bar (CntB rules), touching or close ones break Cnt.b."""
    if ca is None or cb is None:
        return False
    return box_dist(ca, cb) < T.CNT_S - 1e-9 or (ca != cb and box_dist(ca, cb) == 0)


def _pad_xs(g, part):
    """Pad centres for a part: on its line, flush-offset either side, or jogged to a
    diffusion or gate x, or for a pin net a Metal2 track x, within JOG_MAX (drawn with a
    poly bar)."""
    xs = {T.snap(part.x + d) for d in (-PAD_OFFSET, 0.0, PAD_OFFSET)}
    base = {x for x, _ in g.diff.values()} | {q.x for q in g.parts}
    xs |= {x for x in base if abs(x - part.x) <= JOG_MAX + 1e-9}
    if part.net in g.pins:   # under a Via1 pad on the block router's track (pins.py)
        tr = techlef.tracks("Metal2")
        k = round((part.x - tr.offset) / tr.pitch)
        xs |= {T.snap(tr.offset + j * tr.pitch) for j in (k - 1, k, k + 1)
               if abs(tr.offset + j * tr.pitch - part.x) <= JOG_MAX + 1e-9}
    return sorted(xs)


def _ext(g, part, y, own):
    """The line of a part run on to height y (None for a column drawn through the channel),
    or False when y is inside the part's own rows."""
    if part.rows == ("N",):
        a = own[("N", 2 * part.col + 1)]
        return (part.x - HALF_L, a[3], part.x + HALF_L, y) if y - HALF_L >= a[3] + T.GAT_ACT_S - 1e-9 else False
    if part.rows == ("P",):
        a = own[("P", 2 * part.col + 1)]
        return (part.x - HALF_L, y, part.x + HALF_L, a[1]) if y + HALF_L <= a[1] - T.GAT_ACT_S + 1e-9 else False
    an, ap = own[("N", 2 * part.col + 1)], own[("P", 2 * part.col + 1)]
    return None if an[3] + T.GAT_ACT_S <= y - HALF_L and y + HALF_L <= ap[1] - T.GAT_ACT_S else False


def _bars(g, acts, own):
    """Poly joins: a horizontal bar at a row's height between two parts of one net in
    neighbouring columns, each line run on to it. A bar is a Cand with no pad (x None)."""
    by_col = {}
    for q in g.parts:
        by_col.setdefault(q.col, []).append(q)
    cols = sorted(by_col)
    for ca, cb in zip(cols, cols[1:]):
        for a in by_col[ca]:
            for b in by_col[cb]:
                if a.net != b.net:
                    continue
                for ri, y in enumerate(T.M1_ROWS):
                    ea, eb = _ext(g, a, y, own), _ext(g, b, y, own)
                    if ea is False or eb is False:
                        continue
                    bar = (a.x - HALF_L, y - HALF_L, b.x + HALF_L, y + HALF_L)
                    shapes = [bar] + [e for e in (ea, eb) if e is not None]
                    chk = [bar] + [(e[0], e[1] + T.GAT_ACT_S, e[2], e[3] - T.GAT_ACT_S)
                                   for e in (ea, eb) if e is not None and e[3] - e[1] > 2 * T.GAT_ACT_S]
                    if dist(chk, acts) < T.GAT_ACT_S - 1e-9:
                        continue
                    if any(clash(shapes, o.fixed, o.net == a.net) for o in g.parts if o.id not in (a.id, b.id)):
                        continue
                    g.cands.append(Cand(len(g.cands), a.id, None, ri, shapes, None, other=b.id))


def own_box(g, part, row, own):
    return own[(row, 2 * part.col + 1)]


def _nodes(g: Geometry):
    """Metal1 node x per row: every contact x and gate x on every row (vertical runs need
    the same x on each row), pad offsets only on rows where a pad may sit there."""
    base = {x for x, _ in g.diff.values()} | {part.x for part in g.parts}
    base = {x for x in base if M1_EDGE_MIN - 1e-9 <= x - T.M1_PAD_W / 2 and
            x + T.M1_PAD_W / 2 <= g.width - M1_EDGE_MIN + 1e-9}
    for ri in range(len(T.M1_ROWS)):
        xs = set(base) | {c.x for c in g.cands if c.row == ri and c.x is not None}
        g.xs_nodes[ri] = sorted(xs)
