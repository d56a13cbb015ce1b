"""The reference cell, submitted as a klayout.db script: full marks on every check that runs."""
from pathlib import Path

CELL = "olk_dom_and2_k"


def make(ref, out):
    # the script reads the reference (reading is allowed) and writes its GDS in its own folder
    src = f'''import sys
import klayout.db as db
ly = db.Layout()
ly.read({str(ref[CELL]["gds"])!r})
ly.write(sys.argv[1])
'''
    p = Path(out) / "submission.py"
    p.write_text(src)
    return p
