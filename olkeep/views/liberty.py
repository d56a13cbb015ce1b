"""Liberty of the built reference cells from their characterization (char.py, constraints.py)
-> lib/olkeep_<typ|slow|fast>.lib.

Timing model, by cell kind (what STA sees):
  domino (footed, CLK): CLK is a clock (clock : true). CLK -> output: rising_edge (evaluate:
    cell_rise/rise_transition, the data inputs already at the slowest evaluating vector) and
    falling_edge (precharge: cell_fall/fall_transition). Data inputs have no arc to the
    output; they are constrained to CLK instead: setup_rising (a rising input must arrive
    before CLK rises, push-out <= 10 %; a falling one before CLK rises, no false discharge),
    hold_rising (a high input stays until evaluation completes) and hold_falling (an input
    may rise only after CLK fell: stable through evaluate). Marked dont_use: a synthesis
    tool must not map logic onto a clocked gate; a designer instantiates it.
  footless (CLKD): inputs must be low while CLKD is low, so evaluation is timed from the
    arriving input (combinational, positive unate, rise only) and CLKD falling_edge gives
    the precharge; hold_rising: inputs rise only after CLKD rose, setup_falling: they fall
    before CLKD falls.
  ff / latch: ff(IQ,IQN) clocked_on CLK / latch(IQ,IQN) enable CLK; CLK -> Q(_N)
    rising_edge; latch also D -> Q while transparent; setup/hold of D on the benches' 10 %
    clock-to-Q push-out (olkeep.bench.flop); min_pulse_width_high/low: the clock phase the
    tables were characterized with (shown to work; a dynamic cell also has a longest low
    phase, its lab's stated low-clock period, which Liberty cannot carry).
  Tables on the kit's 7 x 7 slew and load indices (read from the kit Liberty); a cell that
  fails at the larger slews or loads gets the largest passing rectangle of them, and
  max_transition / max_capacitance say where it stops.
Numbers: fixed format (5 significant digits), cells and pins sorted: byte-reproducible.
"""
import math
from pathlib import Path

from .. import kit
from . import corners as C

ROOT = Path(__file__).resolve().parents[2]
LIB_DIR = ROOT / "lib"
HEADER_KEYS = ("delay_model", "time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit",
               "leakage_power_unit", "input_threshold_pct_fall", "input_threshold_pct_rise",
               "output_threshold_pct_fall", "output_threshold_pct_rise", "slew_derate_from_library",
               "slew_lower_threshold_pct_fall", "slew_lower_threshold_pct_rise",
               "slew_upper_threshold_pct_fall", "slew_upper_threshold_pct_rise")
# SI -> library units (ns, pF, pJ, pW: the kit's time_unit, capacitive_load_unit, power)
NS, PF, PJ, PW = 1e9, 1e12, 1e12, 1e12


def num(x):
    v = float(f"{x:.5g}")
    return "0" if v == 0 else f"{v:.5g}"


def lib_path(corner_name):
    return LIB_DIR / f"olkeep_{corner_name}.lib"


def passing_rectangle(points, n=7):
    """(ni, nj): the largest [0, ni) x [0, nj) block of slews x loads where every point passed."""
    ok = [[False] * n for _ in range(n)]
    for i, j, got, fail in points:
        ok[i][j] = not fail
    best = (0, 0)
    for ni in range(1, n + 1):
        for nj in range(1, n + 1):
            if all(ok[i][j] for i in range(ni) for j in range(nj)) and ni * nj > best[0] * best[1]:
                best = (ni, nj)
    return best


class Writer:
    def __init__(self):
        self.L = []
        self.ind = 0

    def __call__(self, s):
        self.L.append("  " * self.ind + s)

    def open(self, s):
        self(s + " {")
        self.ind += 1

    def close(self):
        self.ind -= 1
        self("}")

    def table(self, kind, template, i1, i2, rows):
        self.open(f"{kind} ({template})")
        self(f'index_1 ("{", ".join(num(x) for x in i1)}");')
        if i2:
            self(f'index_2 ("{", ".join(num(x) for x in i2)}");')
        self("values ( \\")
        for k, r in enumerate(rows):
            self(f'  "{", ".join(num(x) for x in r)}"' + (", \\" if k + 1 < len(rows) else " \\"))
        self(");")
        self.close()

    def scalar(self, kind, value):
        self.open(f"{kind} (scalar)")
        self(f'values ("{num(value)}");')
        self.close()


def _grid(arc, key, idx, scale, ni, nj):
    vals = {(i, j): got[key][idx] * scale for i, j, got, fail in arc["points"] if key in got}
    return [[vals[(i, j)] for j in range(nj)] for i in range(ni)]


def header(w, corner, sizes):
    kitlib = C.kit_library(corner.name)
    w.open(f"library ({corner.lib_name})")
    w('comment : "Olkeep reference cells, characterized by olkeep.views.char on klayout-pex netlists; do not edit";')
    for k in HEADER_KEYS:
        v = kitlib.attr(k)
        w(f'{k} : "{v}";' if k.endswith("_unit") else f"{k} : {v};")
    w("capacitive_load_unit (1,pf);")
    w(f"nom_process : 1;\nnom_temperature : {num(corner.temp)};\nnom_voltage : {num(corner.vdd)};".replace("\n", "\n" + "  " * w.ind))
    w.open(f"operating_conditions ({corner.lib_name})")
    w(f"process : 1;\ntemperature : {num(corner.temp)};\nvoltage : {num(corner.vdd)};".replace("\n", "\n" + "  " * w.ind))
    w.close()
    w(f"default_operating_conditions : {corner.lib_name};")
    slews, loads = C.indices()
    for ni, nj in sorted(sizes):
        w.open(f"lu_table_template (delay_{ni}x{nj})")
        w("variable_1 : input_net_transition;")
        w("variable_2 : total_output_net_capacitance;")
        w(f'index_1 ("{", ".join(num(x) for x in slews[:ni])}");')
        w(f'index_2 ("{", ".join(num(x) for x in loads[:nj])}");')
        w.close()
        w.open(f"power_lut_template (power_{ni}x{nj})")
        w("variable_1 : input_transition_time;")
        w("variable_2 : total_output_net_capacitance;")
        w(f'index_1 ("{", ".join(num(x) for x in slews[:ni])}");')
        w(f'index_2 ("{", ".join(num(x) for x in loads[:nj])}");')
        w.close()


def cell_group(w, cell):
    """cell: dict from build_cells(): target, char result, constraints, area, function."""
    t, r = cell["target"], cell["char"]
    slews, loads = C.indices()
    w.open(f"cell ({t.name})")
    w(f"area : {num(cell['area'])};")
    if t.kind in ("domino", "footless"):
        w("dont_use : true;")
    leak = sorted(r["leak"])
    if leak:
        w(f"cell_leakage_power : {num(sum(v for _, v in leak) / len(leak) * PW)};")
        for when, v in leak:
            w.open("leakage_power ()")
            w(f"value : {num(v * PW)};")
            w(f'when : "{when}";')
            w.close()
    if t.kind == "ff":
        w.open("ff (IQ, IQN)")
        w('clocked_on : "CLK";\nnext_state : "D";'.replace("\n", "\n" + "  " * w.ind))
        w.close()
    elif t.kind == "latch":
        w.open("latch (IQ, IQN)")
        w('enable : "CLK";\ndata_in : "D";'.replace("\n", "\n" + "  " * w.ind))
        w.close()
    limits = {}
    for o in sorted(t.outputs):
        _output_pin(w, t, r, o, limits, cell)
    for p in sorted(t.inputs + t.clocks):
        _input_pin(w, t, r, p, limits, cell)
    w.close()


def _arcs_to(t, r, o):
    """[(arc id, arc dict, result key prefix)] of the arcs that end on output o."""
    out = []
    for aid, a in sorted(r["arcs"].items()):
        outs = aid.split(">")[1].split("/")
        if o in outs:
            out.append((aid, a, "" if outs[0] == o else f":{o}"))
    return out


def _output_pin(w, t, r, o, limits, cell):
    slews, loads = C.indices()
    w.open(f"pin ({o})")
    w('direction : "output";')
    fn = cell["function"].get(o)
    if fn:
        w(f'function : "{fn}";')
    maxc = None
    body = []
    for aid, a, suf in _arcs_to(t, r, o):
        ni, nj = passing_rectangle(a["points"])
        if ni == 0:
            raise ValueError(f"{t.name} {aid}: fails even at the smallest slew and load")
        pin = aid.split(">")[0]
        limits[pin] = min(limits.get(pin, 99), slews[ni - 1])
        maxc = loads[nj - 1] if maxc is None else min(maxc, loads[nj - 1])
        body.append((aid, a, suf, ni, nj, pin))
    if maxc is not None:
        w(f"max_capacitance : {num(maxc)};")
    for k, (aid, a, suf, ni, nj, pin) in enumerate(body):
        groups = [(pin, tt, keys) for tt, keys in _timing_groups(t, aid)]
        if t.kind == "footless" and k == 0:
            groups.append((t.clocks[0], "falling_edge", _FALL))    # precharge, measured on this arc
        for rel, ttype, keys in groups:
            w.open("timing ()")
            w(f'related_pin : "{rel}";')
            if ttype == "combinational":
                w(f"timing_sense : {a['meta'].get('sense', 'positive_unate')};")
            w(f"timing_type : {ttype};")
            for kind, key, idx in keys:
                w.table(kind, f"delay_{ni}x{nj}", slews[:ni], loads[:nj], _grid(a, key + suf, idx, NS, ni, nj))
            w.close()
        powers = [(pin, "rise_power", "rise"), (pin, "fall_power", "fall")]
        if t.kind == "footless":
            powers = [(pin, "rise_power", "rise")] + ([(t.clocks[0], "fall_power", "fall")] if k == 0 else [])
        for rel in dict.fromkeys(r_ for r_, _, _ in powers):
            w.open("internal_power ()")
            w(f'related_pin : "{rel}";')
            for _, kind, key in [x for x in powers if x[0] == rel]:
                if any(key + suf in got for _, _, got, _ in a["points"]):
                    w.table(kind, f"power_{ni}x{nj}", slews[:ni], loads[:nj], _grid(a, key + suf, 2, PJ, ni, nj))
            w.close()
    w.close()


_RISE = [("cell_rise", "rise", 0), ("rise_transition", "rise", 1)]
_FALL = [("cell_fall", "fall", 0), ("fall_transition", "fall", 1)]


def _timing_groups(t, aid):
    if t.kind == "static":
        return [("combinational", _RISE + _FALL)]
    if t.kind == "domino":
        return [("rising_edge", _RISE), ("falling_edge", _FALL)]
    if t.kind == "footless":
        return [("combinational", _RISE)]
    if aid.startswith("D>"):
        return [("combinational", _RISE + _FALL)]
    return [("rising_edge", _RISE + _FALL)]


def _input_pin(w, t, r, p, limits, cell):
    w.open(f"pin ({p})")
    w('direction : "input";')
    if p in t.clocks:
        w("clock : true;")
    cr, cf = r["caps"][p]
    w(f"capacitance : {num((cr + cf) / 2 * PF)};")
    w(f"rise_capacitance : {num(cr * PF)};")
    w(f"fall_capacitance : {num(cf * PF)};")
    if p in limits:
        w(f"max_transition : {num(limits[p])};")
    for ttype, rel, rise, fall in sorted(cell["constraints"].get(p, [])):
        w.open("timing ()")
        w(f'related_pin : "{rel}";')
        w(f"timing_type : {ttype};")
        if rise is not None:
            w.scalar("rise_constraint", rise * NS)
        if fall is not None:
            w.scalar("fall_constraint", fall * NS)
        w.close()
    if p in t.clocks and cell.get("mpw"):
        hi, lo = cell["mpw"]
        w(f"min_pulse_width_high : {num(hi * NS)};")
        w(f"min_pulse_width_low : {num(lo * NS)};")
    # the footless cell's precharge arc ends on its output but starts at CLKD
    w.close()


def write(cells, corner, path=None):
    """cells: [dict(target, char, constraints, area, function, mpw)] -> Liberty file."""
    sizes = set()
    for c in cells:
        for a in c["char"]["arcs"].values():
            sizes.add(passing_rectangle(a["points"]))
    w = Writer()
    header(w, corner, sizes)
    for c in sorted(cells, key=lambda c: c["target"].name):
        cell_group(w, c)
    w.close()
    path = Path(path or lib_path(corner.name))
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(w.L) + "\n")
    return path
