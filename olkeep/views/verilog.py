"""lib/olkeep.v: a functional model per cell in the typ Liberty, with specify paths and timing
checks whose values come from that Liberty.

Models (ports as the kit's Verilog: no supply pins):
  domino   while CLK is low the output is 0 (precharge); while CLK is high it becomes 1 as
           soon as its function of the inputs is 1 and stays 1 until CLK falls (dyn, once
           discharged, is not restored: evaluation is monotonic). Dual-rail outputs X / X_N
           evaluate f / !f of the true rails (inputs complementary while CLK is high).
  footless the same on CLKD.
  ff       Q <= D at CLK's rising edge, Q_N = !Q.   latch: Q = D while CLK is 1.
Delays (whole ps, `timescale 1ps/1ps): the typ table value at the kit's second slew and load index (0.0966 ns, 0.0234 pF:
the labs' stated 96.6 ps and 23.4 fF), or the largest point inside a cell's passing
rectangle below it. Icarus honours the paths with -gspecify; the $setuphold checks (no notifier,
so Yosys reads them too) are for SDF-aware simulators; Icarus ignores them.
"""
from pathlib import Path

from ..lab import all_labs, load_lab
from . import libparse
from .roles import roles

ROOT = Path(__file__).resolve().parents[2]
VERILOG = ROOT / "lib" / "olkeep.v"
POINT = (1, 1)      # (slew index, load index) of the specify delays


def find_lab(cell):
    for lab in all_labs():
        if any(c.name == cell for c in load_lab(lab).cells):
            return lab
    raise KeyError(cell)


def _at(g):
    i1, i2, rows = libparse.table(g)
    i, j = min(POINT[0], len(i1) - 1), min(POINT[1], len(i2) - 1)
    return rows[i][j]


def delays(cellg):
    """{(related pin, output, timing_type): {cell_rise: ns, cell_fall: ns}} at POINT."""
    out = {}
    for p in cellg.all("pin"):
        for tm in p.all("timing"):
            if p.attr("direction") != "output":
                continue
            d = {k: _at(tm.find(k)) for k in ("cell_rise", "cell_fall") if tm.find(k) is not None}
            out[(tm.attr("related_pin"), p.name, tm.attr("timing_type"))] = d
    return out


def constraints(cellg):
    """{pin: {(timing_type, rise|fall): ns}} of the scalar constraints."""
    out = {}
    for p in cellg.all("pin"):
        for tm in p.all("timing"):
            tt = tm.attr("timing_type", "")
            if tt.startswith(("setup", "hold")):
                for k in ("rise_constraint", "fall_constraint"):
                    g = tm.find(k)
                    if g is not None:
                        out.setdefault(p.name, {})[(tt, k.split("_")[0])] = libparse.table(g)[2][0][0]
    return out


def _f(x):
    """ns -> whole ps (the file's time unit: Yosys keeps specify values as integers)."""
    return str(int(round(x * 1000)))


def _fn(expr):
    return expr.replace("!", "~")


def module(cellg):
    name = cellg.name
    ro = roles(find_lab(name), name)
    ports = [p for p in ro.pins if p not in ro.supplies]
    ins = [p for p in ports if p not in ro.outputs]
    L = [f"// {name}: {ro.kind}", "`celldefine", f"module {name} ({', '.join(ports)});",
         f"  output {', '.join(ro.outputs)};", f"  input {', '.join(ins)};"]
    fns = {p.name: p.attr("function") for p in cellg.all("pin") if p.attr("function")}
    dl, cons = delays(cellg), constraints(cellg)
    spec = []
    if ro.kind in ("domino", "footless"):
        clk = ro.clocks[0]
        sens = " or ".join([clk] + ro.inputs)
        for o in ro.outputs:
            r = f"r_{o}"
            L += [f"  reg {r};", f"  always @({sens})",
                  f"    if (!{clk}) {r} = 1'b0;", f"    else if ({_fn(fns[o])}) {r} = 1'b1;",
                  f"  assign {o} = {r};"]
            if ro.kind == "domino":
                rise = dl[(clk, o, "rising_edge")]["cell_rise"]
                fall = dl[(clk, o, "falling_edge")]["cell_fall"]
                spec.append(f"    ({clk} => {o}) = ({_f(rise)}, {_f(fall)});")
            else:
                fall = dl[(clk, o, "falling_edge")]["cell_fall"]
                rises = [dl[(p, o, "combinational")]["cell_rise"] for p in ro.inputs if (p, o, "combinational") in dl]
                for p in ro.inputs:
                    if (p, o, "combinational") in dl:
                        spec.append(f"    ({p} => {o}) = ({_f(dl[(p, o, 'combinational')]['cell_rise'])}, {_f(fall)});")
                spec.append(f"    ({clk} => {o}) = ({_f(max(rises))}, {_f(fall)});")
    else:
        L += ["  reg q;"]
        if ro.kind == "ff":
            L += ["  always @(posedge CLK) q <= D;"]
        else:
            L += ["  always @(CLK or D) if (CLK) q = D;"]
        L += ["  assign Q = q;"] + (["  assign Q_N = ~q;"] if "Q_N" in ro.outputs else [])
        for o in ro.outputs:
            d = dl[("CLK", o, "rising_edge")]
            pol = "+:" if o == "Q" else "-:"
            spec.append(f"    (posedge CLK => ({o} {pol} D)) = ({_f(d['cell_rise'])}, {_f(d['cell_fall'])});")
            if ("D", o, "combinational") in dl:
                dd = dl[("D", o, "combinational")]
                spec.append(f"    (D => {o}) = ({_f(dd['cell_rise'])}, {_f(dd['cell_fall'])});")
    for pin, cs in sorted(cons.items()):
        for (tt, edge), v in sorted(cs.items()):
            ck = ro.clocks[0]
            cedge = "posedge" if tt.endswith("rising") else "negedge"
            dedge = "posedge" if edge == "rise" else "negedge"
            lim = (f"{_f(v)}, 0" if tt.startswith("setup") else f"0, {_f(v)}")
            spec.append(f"    $setuphold({cedge} {ck}, {dedge} {pin}, {lim});  // {tt} {edge}")
    for p in cellg.all("pin"):
        for k, e in (("min_pulse_width_high", "posedge"), ("min_pulse_width_low", "negedge")):
            if p.attr(k):
                # Yosys does not parse $width: the pulse width stays a comment (the Liberty has it)
                spec.append(f"    // $width({e} {p.name}, {_f(float(p.attr(k)))});  {k}")
    L += ["  specify"] + spec + ["  endspecify", "endmodule", "`endcelldefine", ""]
    return "\n".join(L)


def write(lib_file, path=VERILOG):
    lib = libparse.parse(Path(lib_file).read_text())
    body = [module(c) for c in sorted(lib.all("cell"), key=lambda c: c.name)]
    text = ("// Olkeep reference cells: functional models with specify from "
            f"{Path(lib_file).name}; generated by olkeep.views.verilog, do not edit.\n"
            "`timescale 1ps/1ps\n\n" + "\n".join(body))
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path
