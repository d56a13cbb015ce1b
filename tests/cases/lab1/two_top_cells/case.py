"""The reference plus a second, unrelated top cell in the same file."""
import klayout.db as db

CELL = "olk_dom_and2_k"


def make(ref, out):
    ly = db.Layout()
    ly.read(str(ref[CELL]["gds"]))
    extra = ly.create_cell("scratch")
    extra.shapes(ly.layer(8, 0)).insert(db.DBox(0, 0, 1, 1))
    p = out / "submission.gds"
    ly.write(str(p))
    return p
