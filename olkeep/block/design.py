"""The block's design: a domino 8-bit equality comparator registered by the lab flip-flops.

Written as data (instances with pin -> net maps) and printed as a structural Verilog netlist.
Every lab cell has a place in the function; a lab cell that is not available (did not build,
or has no LEF/Liberty view yet) is replaced by its kit equivalent, and the control design
replaces all of them. Kit cells otherwise appear only as glue: the clock inverter (CLK_N),
the delayed clock inverter pair (CLKD), ties and the complement inverters of single-rail flops.

Timing scheme: every flip-flop is rising-edge on clk. The domino logic is clocked by clk_n, so
it precharges while clk is high (the input registers' outputs settle then) and evaluates while
clk is low; its dual-rail result (eq_d, ne_d) is captured by the sense-amplifier flip-flop at
the next rising clk, and the completion signal by the C2MOS latch transparent on clk_n.
"""
from dataclasses import dataclass, field

BITS = 8
TOP = "olk_cmp8"
OUTPUTS = ("eq", "ne", "done")


@dataclass
class Inst:
    name: str
    cell: str
    pins: dict = field(default_factory=dict)     # pin -> net


# which input flop registers bit i (a and b alike); se10 gives Q_N, the others need an inverter
REG_OF_BIT = ["olk_tgms_dff", "olk_tgms_dff", "olk_se10_dff", "olk_se10_dff",
              "olk_lp16_dff", "olk_lp16_dff", "olk_ppi18_dff", "olk_tspc_dff"]
# which dual-rail gate compares bit i: (cell, eq output, ne output)
CMP_OF_BIT = ["olk_dr_xor2"] * 4 + ["olk_dr_mux2"] * 3 + ["olk_dom_ao22"]
CLK, CLK_N, CLKD = "clk", "clk_n", "clkd"
# glue that must come out of the flow as drawn: the delay of clkd. Two inverters, not two
# buffers: global placement's remove_buffers takes buffers out (measured), and dont_touch on
# them stops CTS (ODB-0370: repair_clock_inverters must reconnect the clock inverter's loads)
KEEP = ("clkd_0", "clkd_1")


def _register(i, word, insts):
    """Input register of bit i of word a/b; returns (true rail, complement rail) nets."""
    cell, d, q, qn = REG_OF_BIT[i], f"{word}[{i}]", f"r{word}{i}", f"r{word}n{i}"
    pins = {"D": d, "CLK": CLK, "Q": q}
    if cell in ("olk_tgms_dff", "olk_lp16_dff", "olk_ppi18_dff", "olk_se10_dff"):
        pins["CLK_N"] = CLK_N
    if cell == "olk_se10_dff":
        pins["Q_N"] = qn
    insts.append(Inst(f"reg_{word}{i}", cell, pins))
    if cell != "olk_se10_dff":
        insts.append(Inst(f"inv_{word}{i}", "sg13g2_inv_1", {"A": q, "Y": qn}))
    return q, qn


def _compare(i, a, an, b, bn, insts):
    """Dual-rail comparison of bit i: nets eq{i} (a == b) and ne{i} (a != b)."""
    eq, ne = f"eq{i}", f"ne{i}"
    kind = CMP_OF_BIT[i]
    if kind == "olk_dr_xor2":      # X = a ^ b, X_N = its complement
        insts.append(Inst(f"cmp{i}", kind, {"A": a, "A_N": an, "B": b, "B_N": bn, "CLK": CLK_N,
                                            "X": ne, "X_N": eq}))
    elif kind == "olk_dr_mux2":    # X = b ? a : !a  (XNOR), X_N = XOR
        insts.append(Inst(f"cmp{i}", kind, {"S": b, "S_N": bn, "A1": a, "A1_N": an, "A0": an,
                                            "A0_N": a, "CLK": CLK_N, "X": eq, "X_N": ne}))
    else:                          # two single-rail AND-OR 2-2: a dual-rail XOR from lab 1
        insts.append(Inst(f"cmp{i}_eq", "olk_dom_ao22_k", {"A1": a, "A2": b, "B1": an, "B2": bn,
                                                            "CLK": CLK_N, "X": eq}))
        insts.append(Inst(f"cmp{i}_ne", "olk_dom_ao22_nk", {"A1": a, "A2": bn, "B1": an, "B2": b,
                                                             "CLK": CLK_N, "X": ne}))
    return eq, ne


def _gate(insts, name, cell, out, ins, clk=CLK_N):
    names = {1: ["A"], 2: ["A", "B"], 3: ["A", "B", "C"], 4: ["A", "B", "C", "D"]}[len(ins)]
    insts.append(Inst(name, cell, {**dict(zip(names, ins)), "CLK": clk, "X": out}))


def _trees(eq, ne, insts):
    """Domino AND tree of eq (-> eq_t), OR tree of ne (-> ne_t), completion done_t."""
    _gate(insts, "and_a", "olk_dom_and2_k", "t_a", eq[0:2])
    _gate(insts, "and_b", "olk_dom_and3_k", "t_b", eq[2:5])
    _gate(insts, "and_c", "olk_dom_and3_nk", "t_c", eq[5:8])
    # footless AND2 on the delayed clock: its inputs are footed outputs, low while clkd is low
    insts.append(Inst("and_d", "olk_domfl_and2", {"A": "t_a", "B": "t_b", "CLKD": CLKD, "X": "t_d"}))
    _gate(insts, "and_e", "olk_dom_and2_nk", "eq_t", ["t_d", "t_c"])
    _gate(insts, "or_a", "olk_dom_or4_k", "u_a", ne[0:4])
    _gate(insts, "or_b", "olk_dom_or4_nk", "u_b", ne[4:8])
    _gate(insts, "or_c", "olk_dom_or2_k", "ne_t", ["u_a", "u_b"])
    # dual-rail completion: exactly one of eq_t/ne_t rises in every evaluate phase
    _gate(insts, "cmpl", "olk_dom_or2_nk", "done_t", ["eq_t", "ne_t"])
    _gate(insts, "drv_eq", "olk_dom_buf_k", "eq_d", ["eq_t"])
    _gate(insts, "drv_ne", "olk_dom_buf_nk", "ne_d", ["ne_t"])


def comparator():
    """The design in lab cells plus glue: [Inst], ports {name: direction}."""
    insts = [Inst("clkinv", "sg13g2_inv_1", {"A": CLK, "Y": CLK_N}),
             # CLKD = clk_n delayed by two inverters: the footless stage precharges after its inputs fell
             Inst("clkd_0", "sg13g2_inv_1", {"A": CLK_N, "Y": "clkd_m"}),
             Inst("clkd_1", "sg13g2_inv_1", {"A": "clkd_m", "Y": CLKD})]
    eq, ne = [], []
    for i in range(BITS):
        a, an = _register(i, "a", insts)
        b, bn = _register(i, "b", insts)
        e, n = _compare(i, a, an, b, bn, insts)
        eq.append(e)
        ne.append(n)
    _trees(eq, ne, insts)
    insts.append(Inst("tie_sleep", "sg13g2_tielo", {"L_LO": "sleep"}))
    insts.append(Inst("reg_out", "olk_crsa_dff", {"D": "eq_d", "D_N": "ne_d", "CLK": CLK,
                                                  "SLEEP": "sleep", "Q": "eq", "Q_N": "ne"}))
    insts.append(Inst("lat_done", "olk_c2mos_latch", {"D": "done_t", "CLK": CLK_N, "Q": "done"}))
    ports = {CLK: "input", f"a[{BITS - 1}:0]": "input", f"b[{BITS - 1}:0]": "input",
             **{o: "output" for o in OUTPUTS}}
    return insts, ports


def lab_cells_used(insts):
    return sorted({i.cell for i in insts if i.cell.startswith("olk_")})
