"""Open nets in a flip-flop: every Metal2 strap of the TSPC reference cut across its middle
(the same fault as lab1/open_net, on a clocked cell)."""
import damage

CELL = "olk_tspc_dff"


def make(ref, out):
    return damage.cut_metal2_straps(ref[CELL]["gds"], CELL, out / "submission.gds")
