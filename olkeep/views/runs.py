"""One ngspice session of many small transient runs: the control script that sources a
circuit, or alters the one loaded when only element values differ, then runs and writes it.

Why: ngspice advances every element of a circuit on one time grid, the union of what each
instance needs; 49 table points in one circuit cost 5919 Newton iterations of all 52
instances (olk_dom_and2_k, typ), each point alone about 1600 of its own. Loading a circuit
(the kit's model library) costs about 0.17 s, so a run that differs from the loaded circuit
only in capacitor values, DC levels or PWL points is altered in place (same result as a
fresh load to 1e-14).

    script(runs, header, options, stop, maxstep) -> (control deck text, {file: circuit text})
    read(folder, k)                              -> {vector: array} of run k
"""
from pathlib import Path

import numpy as np


def _value(line):
    """(skeleton, (alter parameter, value)) of a netlist line; value None: nothing alterable."""
    tok = line.split()
    kind = tok[0][0].upper()
    if kind == "C" and len(tok) == 4:
        return tuple(tok[:3]), ("capacitance", tok[3])
    if kind == "V" and len(tok) >= 4:
        rest = " ".join(tok[3:])
        if rest.upper().startswith("PWL(") and rest.endswith(")"):
            return tuple(tok[:3]) + ("pwl",), ("pwl", f"[ {rest[4:-1]} ]")
        if len(tok) == 4:
            return tuple(tok[:3]) + ("dc",), ("dc", tok[3])
    return tuple(tok), None


def alters(loaded, body):
    """The alter commands that turn circuit `loaded` into `body` (lists of lines), or None
    when they differ in more than element values."""
    if loaded is None or len(loaded) != len(body):
        return None
    out = []
    for a, b in zip(loaded, body):
        (ka, va), (kb, vb) = _value(a), _value(b)
        if ka != kb:
            return None
        if va != vb:
            out.append(f"alter @{kb[0].lower()}[{vb[0]}] = {vb[1]}")
    return out


def script(runs, header, options, stop, maxstep, step=1e-12):
    """runs: [(body lines, vectors)] in order. Every run is simulated to the same stop (its
    measurement windows end there as in one circuit). Waveforms go to out<k>.txt."""
    ctl = ["* olkeep characterization session", ".control", "set num_threads=1", "set wr_singlescale",
           "set wr_vecnames", "option numdgt=7"]
    files, loaded = {}, None
    for k, (body, vectors) in enumerate(runs):
        alt = alters(loaded, body)
        if alt is None:
            name = f"c{k}.cir"
            files[name] = "\n".join([*header, *body, options, ".end"]) + "\n"
            ctl += (["remcirc"] if loaded is not None else []) + [f"source {name}"]
        else:
            ctl += alt
        loaded = body
        ctl += [f"tran {step:.6g} {stop:.6g} 0 {maxstep:.6g}", f"wrdata out{k}.txt {' '.join(vectors)}",
                "destroy all"]
    ctl += ["quit", ".endc", ".end"]
    return "\n".join(ctl) + "\n", files


def read(folder, k):
    path = Path(folder) / f"out{k}.txt"
    heads = path.read_text().split("\n", 1)[0].split()
    arr = np.loadtxt(path, skiprows=1, ndmin=2)
    return {h.lower(): arr[:, i] for i, h in enumerate(heads)}
