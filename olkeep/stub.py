"""Stub GDS for a lab cell: the row frame only, at the reference cell's proven width.

    python -m olkeep.stub <lab>      -> build/stubs/<cell>.gds for every cell of the lab
"""
import sys
from pathlib import Path

import klayout.db as db

from . import template as T
from .frame import draw_frame

BUILD = Path(__file__).resolve().parents[1] / "build"


def make_stub(cell_name, sites, out_gds, supplies=("VSS", "VDD")):
    """Write a GDS whose only top cell is `cell_name`, holding the frame of `sites` sites."""
    ly = db.Layout()
    ly.dbu = T.DBU
    cell = ly.create_cell(cell_name)
    draw_frame(ly, cell, sites, supplies)
    out = Path(out_gds)
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))
    return out


def stub_sites(lab, name):
    """The width the placer proves optimal for the reference cell: that of the first model of
    the placer's ladder whose proof its deterministic budget completes (a model left UNKNOWN
    is skipped, as the build skips it), else v1's (the build's fallback engine)."""
    from .lab import load_cell
    from .place import LADDER, ProofUnknown, prove
    cell = load_cell(lab, name)
    for model in LADDER:
        try:
            return prove(cell, model)[0]
        except ProofUnknown:
            continue
    from .v1 import place as v1   # the build's last rung: v1's slot model (a quick proof)
    return v1.place(cell).sites


def make_lab_stubs(lab, out_dir=None):
    from .lab import load_lab
    out_dir = Path(out_dir) if out_dir else BUILD / "stubs"
    made = {}
    for lc in load_lab(lab).cells:
        sites = stub_sites(lab, lc.name)
        made[lc.name] = (sites, make_stub(lc.name, sites, out_dir / f"{lc.name}.gds"))
    return made


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    for name, (sites, path) in make_lab_stubs(argv[0]).items():
        print(f"{name}: {sites} sites -> {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
