"""Structural Verilog of the block: the design with each lab cell either kept (available) or
replaced by its kit equivalent, dangling glue pruned, ties added where kit flops need them."""
from pathlib import Path

from . import design as D
from .kit_equiv import TIEHI, equivalent

OUTPUT_PINS = {"X", "X_N", "Y", "Q", "Q_N", "L_LO", "L_HI"}


def realise(insts, available):
    """Lab cells not in `available` become kit equivalents; glue driving nothing is dropped."""
    out = []
    for i in insts:
        out.extend([i] if not i.cell.startswith("olk_") or i.cell in available else equivalent(i))
    if any(TIEHI in i.pins.values() for i in out):
        out.append(D.Inst("tie_reset", "sg13g2_tiehi", {"L_HI": TIEHI}))
    return _prune(out)


def _prune(insts):
    ports = set(D.OUTPUTS)
    while True:
        used = {n for i in insts for p, n in i.pins.items() if p not in OUTPUT_PINS} | ports
        dead = [i for i in insts if i.cell.startswith("sg13g2_")
                and not any(n in used for p, n in i.pins.items() if p in OUTPUT_PINS)]
        if not dead:
            return insts
        insts = [i for i in insts if i not in dead]


def _is_port(net):
    return "[" in net or net in (D.CLK, *D.OUTPUTS)


def verilog(insts, ports, top=D.TOP):
    decl = {"input": [], "output": []}
    for name, d in ports.items():     # "a[7:0]" -> "input [7:0] a;"
        base, _, rng = name.partition("[")
        decl[d].append(f"  {d} {'[' + rng + ' ' if rng else ''}{base};")
    names = [n.split("[")[0] for n in ports]
    wires = sorted({n for i in insts for n in i.pins.values() if not _is_port(n)})
    lines = [f"// written by olkeep.block.netlist: {len(insts)} instances",
             f"module {top} ({', '.join(names)});"] + decl["input"] + decl["output"]
    lines += [f"  wire {w};" for w in wires]
    for i in insts:
        conn = ", ".join(f".{p}({n})" for p, n in sorted(i.pins.items()))
        lines.append(f"  {i.cell} {i.name} ({conn});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def write(path, available=frozenset()):
    """Write the netlist; returns the realised instances."""
    insts, ports = D.comparator()
    insts = realise(insts, set(available))
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(verilog(insts, ports))
    return insts
