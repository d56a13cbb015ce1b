"""One NMOS device narrower than its sizing sheet: the Activ of the output NMOS is cut
0.2 um shorter from the top (its sheet W, read from labs/lab1, -> W - 0.2)."""
import damage
from olkeep.lab import load_lab
from olkeep.sizing import read_sizing

CELL = "olk_dom_and2_k"
NX_W = read_sizing(load_lab("lab1").cell(CELL).sizing)["NX"][2]


def make(ref, out):
    c = damage.Cell(ref[CELL]["gds"], CELL)
    T = damage.T
    g = [g for g in c.gates() if g.top < T.HEIGHT / 2 and abs(g.height() - NX_W) < 1e-3]
    assert len(g) == 1, g
    g = g[0]
    act = c.r("Activ").interacting(c.box(g.left, g.bottom, g.right, g.top))
    b = c.bbox(act)
    c.cut("Activ", b.left - 0.01, g.top - 0.20, b.right + 0.01, g.top + 0.01)
    return c.write(out / "submission.gds")
