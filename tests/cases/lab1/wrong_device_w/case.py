"""One NMOS device narrower than its sizing sheet: the Activ of the output NMOS (its sheet W,
read from labs/lab1) is cut shorter from the top, by 0.2 um or less: no deeper than keeps its
contacts enclosed (Cnt.c), so DRC stays clean and only LVS sees the narrower device."""
import damage
from olkeep.lab import load_lab
from olkeep.sizing import read_sizing

CELL = "olk_dom_and2_k"
NX_W = read_sizing(load_lab("lab1").cell(CELL).sizing)["NX"][2]
CUT_MAX, CUT_MIN = 0.20, 0.05


def make(ref, out):
    c = damage.Cell(ref[CELL]["gds"], CELL)
    T = damage.T
    g = [g for g in c.gates() if g.top < T.HEIGHT / 2 and abs(g.height() - NX_W) < 1e-3]
    assert len(g) == 1, g
    g = g[0]
    act = c.r("Activ").interacting(c.box(g.left, g.bottom, g.right, g.top))
    b = c.bbox(act)
    cont = c.bbox(c.r("Cont") & c.box(b.left, b.bottom, b.right, b.top))
    cut = round(min(CUT_MAX, g.top - cont.top - T.CNT_ACT_ENC), 3)
    assert cut >= CUT_MIN, cut
    c.cut("Activ", b.left - 0.01, g.top - cut, b.right + 0.01, g.top + 0.01)
    return c.write(out / "submission.gds")
