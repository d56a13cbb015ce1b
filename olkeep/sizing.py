"""Apply a sizing sheet (CSV: device,type,W,L,fingers; um) to a parsed Cell.

The CDL also carries W/L (the kit LVS compares them), so the sheet must agree with it;
the sheet adds the finger split the generator draws.
"""
import csv
from pathlib import Path

from .netlist import InputError
from .template import L_ONLY, N_W_MAX, P_W_MAX, W_DRAW_MIN, W_MIN

HEADER = ["device", "type", "W", "L", "fingers"]
FINGER_MAX = {"nmos": N_W_MAX, "pmos": P_W_MAX}   # the row template's Activ height
TOL = 5e-4   # um, half the database grid


def read_sizing(path):
    """{device: (line, type, W, L, fingers)}, refusing malformed rows."""
    path = Path(path)
    if not path.is_file():
        raise InputError(path, 0, "sizing sheet not found")
    rows = {}
    with open(path, newline="") as f:
        lines = [(i, r) for i, r in enumerate(csv.reader(f), 1)
                 if r and any(c.strip() for c in r) and not r[0].lstrip().startswith("#")]
    if not lines or [c.strip() for c in lines[0][1]] != HEADER:
        raise InputError(path, lines[0][0] if lines else 1, f"header must be {','.join(HEADER)}")
    for no, r in lines[1:]:
        if len(r) != len(HEADER):
            raise InputError(path, no, f"row needs {len(HEADER)} fields, got {len(r)}")
        dev, typ, w, l, nf = (c.strip() for c in r)
        if typ not in ("nmos", "pmos"):
            raise InputError(path, no, f"type must be nmos or pmos, got {typ!r}")
        try:
            w, l, nf_f = float(w), float(l), float(nf)
        except ValueError:
            raise InputError(path, no, "W, L and fingers must be numbers")
        if nf_f != int(nf_f) or nf_f < 1:
            raise InputError(path, no, f"{dev}: fingers must be a whole number >= 1, got {nf}")
        if w < W_MIN - 1e-9:
            raise InputError(path, no, f"{dev}: W={w:g} below the model minimum {W_MIN}")
        if abs(l - L_ONLY) > 1e-6:
            raise InputError(path, no, f"{dev}: L={l:g}, the labs use L={L_ONLY} only")
        if dev in rows:
            raise InputError(path, no, f"{dev} sized twice (first on line {rows[dev][0]})")
        rows[dev] = (no, typ, w, l, int(nf_f))
    return rows


def apply_sizing(cell, path):
    """Set w/l/fingers on every device of cell from the sheet; returns the cell."""
    path = Path(path)
    rows = read_sizing(path)
    by_name = {d.name: d for d in cell.devices}
    for dev, (no, *_r) in rows.items():
        if dev not in by_name:
            raise InputError(path, no, f"row names device {dev}, which is not in {cell.path or cell.name}")
    for d in cell.devices:
        if d.name not in rows:
            raise InputError(path, 1, f"CDL device {d.name} ({cell.path}:{d.line}) has no sizing row")
        no, typ, w, l, nf = rows[d.name]
        if typ != d.kind:
            raise InputError(path, no, f"{d.name}: type {typ} but the CDL device is {d.kind}")
        if abs(w - d.w) > TOL or abs(l - d.l) > TOL:
            raise InputError(path, no, f"{d.name}: W/L {w:g}/{l:g} disagrees with the CDL's "
                                       f"{d.w:g}/{d.l:g} ({cell.path}:{d.line})")
        if d.fingers > 1 and d.fingers != nf:
            raise InputError(path, no, f"{d.name}: {nf} fingers but the CDL says nf={d.fingers}")
        per = w / nf
        if per < W_DRAW_MIN - TOL:
            raise InputError(path, no, f"{d.name}: {per:.3f} um per finger, below {W_DRAW_MIN:.2f} "
                                       "(a diffusion contact must fit)")
        if per > FINGER_MAX[typ] + TOL:
            raise InputError(path, no, f"{d.name}: {per:.3f} um per finger exceeds the row's "
                                       f"{FINGER_MAX[typ]} for {typ}; use more fingers")
        d.w, d.l, d.fingers = w, l, nf
    return cell
