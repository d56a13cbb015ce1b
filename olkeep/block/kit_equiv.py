"""Kit equivalents of the lab cells: the control design, and the stand-in for a lab cell that
is not available. Same nets, same function, static kit logic and kit flip-flops."""
from .design import Inst

TIEHI = "reset_b"      # net of the kit flip-flops' RESET_B (held inactive by a tiehi)

_GATES = {"buf": "sg13g2_buf_1", "and2": "sg13g2_and2_1", "and3": "sg13g2_and3_1",
          "or2": "sg13g2_or2_1", "or4": "sg13g2_or4_1"}
_DFF_Q = ("olk_tgms_dff", "olk_lp16_dff", "olk_ppi18_dff", "olk_tspc_dff")


def _domino(inst, kind):
    p = inst.pins
    if kind == "ao22":     # X = A1&A2 | B1&B2 = !(a22oi)
        n = f"{inst.name}_n"
        return [Inst(f"{inst.name}_k", "sg13g2_a22oi_1",
                     {"A1": p["A1"], "A2": p["A2"], "B1": p["B1"], "B2": p["B2"], "Y": n}),
                Inst(f"{inst.name}_ki", "sg13g2_inv_1", {"A": n, "Y": p["X"]})]
    return [Inst(f"{inst.name}_k", _GATES[kind],
                 {k: v for k, v in p.items() if k not in ("CLK", "CLKD")})]


def equivalent(inst):
    """[Inst] of kit cells doing what the lab cell instance `inst` does."""
    c, p, n = inst.cell, inst.pins, inst.name
    if c.startswith("olk_dom_"):
        return _domino(inst, c.split("_")[2])
    if c == "olk_domfl_and2":
        return _domino(inst, "and2")
    if c == "olk_dr_xor2":
        return [Inst(f"{n}_kx", "sg13g2_xor2_1", {"A": p["A"], "B": p["B"], "X": p["X"]}),
                Inst(f"{n}_kxn", "sg13g2_xnor2_1", {"A": p["A"], "B": p["B"], "Y": p["X_N"]})]
    if c == "olk_dr_mux2":
        return [Inst(f"{n}_km", "sg13g2_mux2_1", {"A0": p["A0"], "A1": p["A1"], "S": p["S"], "X": p["X"]}),
                Inst(f"{n}_kmn", "sg13g2_mux2_1",
                     {"A0": p["A0_N"], "A1": p["A1_N"], "S": p["S"], "X": p["X_N"]})]
    if c == "olk_c2mos_latch":
        return [Inst(f"{n}_k", "sg13g2_dlhq_1", {"D": p["D"], "GATE": p["CLK"], "Q": p["Q"]})]
    if c in _DFF_Q:
        return [Inst(f"{n}_k", "sg13g2_dfrbpq_1",
                     {"D": p["D"], "CLK": p["CLK"], "RESET_B": TIEHI, "Q": p["Q"]})]
    if c == "olk_se10_dff":
        return [Inst(f"{n}_k", "sg13g2_dfrbp_1",
                     {"D": p["D"], "CLK": p["CLK"], "RESET_B": TIEHI, "Q": p["Q"], "Q_N": p["Q_N"]})]
    if c == "olk_crsa_dff":   # differential input: Q from D and Q_N from D_N, each registered
        return [Inst(f"{n}_k", "sg13g2_dfrbpq_1", {"D": p["D"], "CLK": p["CLK"], "RESET_B": TIEHI, "Q": p["Q"]}),
                Inst(f"{n}_kn", "sg13g2_dfrbpq_1",
                     {"D": p["D_N"], "CLK": p["CLK"], "RESET_B": TIEHI, "Q": p["Q_N"]})]
    raise KeyError(f"no kit equivalent for {c}")
