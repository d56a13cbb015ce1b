"""One PNG per lab: its built reference cells in one row beside their kit neighbours, same scale.

    python -m olkeep.pictures lab1 [lab3 ...]      writes reports/pictures/<lab>.png

Drawing is olkeep/grade/png.py's (klayout.db polygons with matplotlib); kit cells are read from
the kit GDS as comparison baselines only.
"""
import argparse
import sys
import time
from pathlib import Path

import klayout.db as db

from . import kit
from . import template as T
from .grade import png

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "reports" / "pictures"
NEIGHBOURS = {"lab1": ("sg13g2_and2_1", "sg13g2_or4_1"), "lab2": ("sg13g2_and2_1",),
              "lab3": ("sg13g2_xor2_1", "sg13g2_mux2_1"), "lab4": ("sg13g2_dfrbp_1",),
              "lab5": ("sg13g2_dfrbp_1",), "lab6": ("sg13g2_dfrbp_1",)}
UM_TO_IN = 0.4           # figure inches per um: one scale for every panel of every lab
DPI = 110


def _panels(lab):
    """[(title, layout or None, cell or None, width um)] for the lab's cells then its kit cells."""
    from .build import build_lab
    out = []
    for name, r in build_lab(lab).items():
        if "error" in r:
            out.append((f"{name}: not built", None, None, 4 * T.SITE))
            continue
        ly = db.Layout()
        ly.read(r["gds"])
        out.append((f"{name} ({r['sites']} sites)", ly, ly.cell(name), r["sites"] * T.SITE))
    kl = db.Layout()
    kl.read(str(kit.stdcell_gds()))
    for name in NEIGHBOURS.get(lab, ()):
        c = kl.cell(name)
        w = c.dbbox().width() - 2 * T.NWELL_X_OVERHANG
        out.append((f"kit {name} ({round(w / T.SITE)} sites)", kl, c, w))
    return out


def draw_lab(lab, out_dir=OUT):
    import matplotlib.pyplot as plt
    panels = _panels(lab)
    margin = 2 * (T.NWELL_X_OVERHANG + 0.2)        # _draw's view: the cell's bbox plus 0.2 um
    widths = [w + margin for _, _, _, w in panels]
    height = T.HEIGHT + 2 * (T.NWELL_Y[1] - T.HEIGHT + 0.2)
    fig, axes = plt.subplots(1, len(panels), squeeze=False, gridspec_kw={"width_ratios": widths},
                             figsize=(sum(widths) * UM_TO_IN + 0.3 * len(panels),
                                      height * UM_TO_IN + 0.8))
    for ax, (title, ly, cell, _) in zip(axes[0], panels):
        if cell is None:
            ax.set_axis_off()
            ax.set_title(title, fontsize=7)
            continue
        png._draw(ax, ly, cell, title)
        ax.title.set_fontsize(7)
        ax.tick_params(labelsize=5)
        for t in ax.texts:
            t.set_fontsize(5)
    fig.suptitle(f"{lab}, same scale (um)", fontsize=8)
    fig.tight_layout()
    out_dir.mkdir(parents=True, exist_ok=True)
    out = out_dir / f"{lab}.png"
    fig.savefig(out, dpi=DPI)
    plt.close(fig)
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("labs", nargs="+")
    a = ap.parse_args(argv)
    for lab in a.labs:
        t = time.time()
        out = draw_lab(lab)
        print(f"[stage] picture {lab}: {time.time() - t:.1f}s wall -> {out} ({out.stat().st_size // 1024} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
