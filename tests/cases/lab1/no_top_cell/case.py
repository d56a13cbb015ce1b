"""A valid GDS library holding no cell at all."""
import klayout.db as db


def make(ref, out):
    ly = db.Layout()
    ly.dbu = 0.001
    p = out / "submission.gds"
    ly.write(str(p))
    return p
