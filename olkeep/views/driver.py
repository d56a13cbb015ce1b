"""The stimulus edge shape: the kit's characterization driver (sg13g2_buf_1, extracted like
every kit cell here) switching a default input pin load, normalized (see char.driver_shape)."""
import hashlib
import json

import numpy as np

from .. import kit
from . import char
from . import corners as C

TAUS = tuple(round(-1.5 + 0.125 * k, 3) for k in range(25))   # 25 PWL points an edge


def _normalize(tt, y, e, rising):
    y = y if rising else 1 - y
    m = (tt > e - 0.5e-9) & (tt < e + 1.0e-9)
    t, v = tt[m], np.maximum.accumulate(np.clip(y[m], 0, 1))
    t50 = char.cross(t, v, 0.5, t[0], True)
    s = char.cross(t, v, 0.8, t[0], True) - char.cross(t, v, 0.2, t[0], True)
    for _ in range(3):      # clip to [-1.5, 1.5] and rescale to 0..1, then re-normalize the time
        lv = np.interp(t50 + np.array(TAUS) * s, t, v)
        lv = (lv - lv[0]) / (lv[-1] - lv[0])
        tau = np.array(TAUS)
        t20, t50n, t80 = (np.interp(q, lv, tau) for q in (0.2, 0.5, 0.8))
        t50, s = t50 + t50n * s, s * (t80 - t20)
    return list(TAUS), [round(float(x), 5) for x in lv]


def measure_shape(corner):
    from .targets import kit_target
    t = kit_target(char.DRIVER)
    slew = C.indices()[0][1] * 1e-9
    load = float(C.kit_library("typ").attr("default_input_pin_cap")) * 1e-12
    d = char.OUT / corner.name / "driver"
    s = char.Session(t, corner)
    tag, n = s.instance({}, load)
    saved = char.STIMULUS
    char.STIMULUS = "ramp"                # the driver itself is fed a linear ramp
    try:
        s.edges(n[t.inputs[0]], 0, [1e-9, 3e-9], slew)
    finally:
        char.STIMULUS = saved
    s.stop = 5e-9
    s.want(f"v({n[t.outputs[0]]})")
    d.mkdir(parents=True, exist_ok=True)
    data = d / "out.txt"
    text = s.text(data)
    key = hashlib.sha256((char.CHAR_VERSION + str(TAUS) + char._netlist_text(t.netlist) + text.replace(str(d), "OUT")
                          ).encode()).hexdigest()[:16]
    cache = d / "shape.json"
    got = char.cached(cache.relative_to(char.OUT), key)
    if got is not None:
        return {k: tuple(v) for k, v in got["shape"].items()}
    (d / "deck.sp").write_text(text)
    res = kit.run_ngspice(d / "deck.sp")
    if not data.exists():
        raise RuntimeError(f"ngspice failed on the driver shape:\n{res.stdout[-1500:]}")
    w = char.read_wrdata(data)
    tt, y = w["time"], w[f"v({n[t.outputs[0]]})"] / corner.vdd
    shape = {"rise": _normalize(tt, y, 1e-9, True), "fall": _normalize(tt, y, 3e-9, False)}
    cache.write_text(json.dumps({"key": key, "shape": shape}, indent=1))
    return {k: tuple(v) for k, v in shape.items()}
