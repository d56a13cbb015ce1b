"""Parse a hand-written CDL holding one .SUBCKT into a netlist.Cell.

Refusals are InputError(path, line, msg) so a student sees the file and line at fault.
"""
import re
from pathlib import Path

from .netlist import Cell, Device, InputError
from .template import L_ONLY, W_MIN

MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
REQUIRED_PINS = ("VDD", "VSS")
BULK = {"nmos": "VSS", "pmos": "VDD"}   # one substrate on VSS, one NWell on VDD (the row frame)
_SCALE = {"u": 1.0, "n": 1e-3, "p": 1e-6, "m": 1e3}   # SPICE suffix -> um
_NUM = re.compile(r"^([-+]?[0-9.]+(?:e[-+]?\d+)?)([a-z]*)$", re.I)


def to_um(text, path, line):
    """A SPICE length ('0.74u', '740n', '7.4e-7') in um."""
    m = _NUM.match(text.strip())
    if not m:
        raise InputError(path, line, f"not a length: {text!r}")
    v, suf = float(m.group(1)), m.group(2).lower()
    if suf == "":
        return v * 1e6                       # bare SPICE number is metres
    if suf not in _SCALE:
        raise InputError(path, line, f"unknown unit suffix in {text!r}")
    return v * _SCALE[suf]


def _logical_lines(path):
    """(first physical line number, text) with '+' continuations joined and comments dropped."""
    out = []
    for no, raw in enumerate(Path(path).read_text().splitlines(), 1):
        s = raw.split("$")[0].rstrip()      # '$' starts an inline CDL comment
        st = s.strip()
        if not st or st.startswith("*"):
            continue
        if st.startswith("+"):
            if not out:
                raise InputError(path, no, "continuation line with nothing to continue")
            out[-1][1] += " " + st[1:]
            continue
        out.append([no, st])
    return out


def _int_param(val, key, path, no):
    try:
        n = int(float(val))
    except ValueError:
        raise InputError(path, no, f"{key}= is not a number: {val!r}")
    if n < 1 or n != float(val):
        raise InputError(path, no, f"{key}= must be a whole number >= 1, got {val}")
    return n


def _device(fields, path, no):
    pos = [f for f in fields if "=" not in f]
    kv = [f for f in fields if "=" in f]
    if len(pos) != 6:
        raise InputError(path, no, f"M card needs 'Mname d g s b model', got {len(pos)} fields")
    name, d, g, s, b, model = pos
    kind = MODELS.get(model.lower())
    if kind is None:
        raise InputError(path, no, f"unknown device model {model!r} (use {', '.join(MODELS)})")
    params = {}
    for f in kv:
        k, _, v = f.partition("=")
        k = k.lower()
        if k == "ng":                    # the kit CDL spells fingers ng=
            k = "nf"
        if k not in ("w", "l", "m", "nf") or not v:
            raise InputError(path, no, f"unsupported parameter {f!r}")
        params[k] = v
    for k in ("w", "l"):
        if k not in params:
            raise InputError(path, no, f"device {name} has no {k.upper()}=")
    w, l = to_um(params["w"], path, no), to_um(params["l"], path, no)
    mult = _int_param(params["m"], "m", path, no) if "m" in params else 1
    nf = _int_param(params["nf"], "nf", path, no) if "nf" in params else 1
    if w < W_MIN - 1e-9:
        raise InputError(path, no, f"device {name}: W={w:g}u below the model minimum {W_MIN}u")
    if abs(l - L_ONLY) > 1e-6:
        raise InputError(path, no, f"device {name}: L={l:g}u, the labs use L={L_ONLY}u only")
    if b != BULK[kind]:
        raise InputError(path, no, f"device {name}: {kind} bulk must be {BULK[kind]}, got {b}")
    return Device(name=name[1:], kind=kind, model=model.lower(), d=d, g=g, s=s, b=b,
                  w=round(w * mult, 6), l=round(l, 6), fingers=nf * mult, line=no)


def parse_cdl(path) -> Cell:
    path = Path(path)
    if not path.is_file():
        raise InputError(path, 0, "CDL file not found")
    cell, ended, sub_line, names = None, False, 0, {}
    for no, text in _logical_lines(path):
        fields = text.split()
        key = fields[0].lower()
        if key == ".subckt":
            if cell is not None:
                raise InputError(path, no, "more than one .SUBCKT (one cell per CDL)")
            if len(fields) < 2:
                raise InputError(path, no, ".SUBCKT without a name")
            cell, sub_line = Cell(name=fields[1], pins=fields[2:], path=str(path)), no
            dup = {p for p in cell.pins if cell.pins.count(p) > 1}
            if dup:
                raise InputError(path, no, f"pin listed twice on .SUBCKT: {sorted(dup)}")
        elif key == ".ends":
            if cell is None:
                raise InputError(path, no, ".ENDS without .SUBCKT")
            ended = True
        elif key in (".end", ".global", ".param") or key.startswith(".option"):
            continue
        elif key.startswith("m"):
            if cell is None or ended:
                raise InputError(path, no, "M card outside the .SUBCKT")
            dev = _device(fields, path, no)
            if dev.name.upper() in names:
                raise InputError(path, no, f"duplicate device {fields[0]} "
                                           f"(first on line {names[dev.name.upper()]})")
            names[dev.name.upper()] = no
            cell.devices.append(dev)
        else:
            raise InputError(path, no, f"unsupported card {fields[0]!r} (only M devices)")
    if cell is None:
        raise InputError(path, 1, "no .SUBCKT found")
    if not ended:
        raise InputError(path, sub_line, f"missing .ENDS for .SUBCKT {cell.name}")
    if not cell.devices:
        raise InputError(path, sub_line, f"{cell.name} has no devices")
    for p in REQUIRED_PINS:
        if p not in cell.pins:
            raise InputError(path, sub_line, f"required pin {p} absent from .SUBCKT {cell.name}")
    touched = {n for d in cell.devices for n in (d.d, d.g, d.s, d.b)}
    for p in cell.pins:
        if p not in touched:
            raise InputError(path, sub_line, f"missing pin: {p} is on .SUBCKT but no device touches it")
    return cell
