"""Which lab cells the block can use: built (build/cells/<cell>.gds) and described by the
library views (lib/olkeep.lef, lib/olkeep_{typ,slow,fast}.lib). The others are replaced by
kit equivalents, each with the reason it is missing."""
import json
import re
from pathlib import Path

from ..build import CELLS
from .config import Views

ROOT = Path(__file__).resolve().parents[2]
LIB = ROOT / "lib"
CORNERS = ("typ", "slow", "fast")


def lef_macros(path):
    return set(re.findall(r"^MACRO\s+(\S+)", Path(path).read_text(), re.M)) if Path(path).exists() else set()


def liberty_cells(path):
    if not Path(path).exists():
        return set()
    return set(re.findall(r"^\s*cell\s*\(\s*\"?([\w$]+)\"?\s*\)", Path(path).read_text(), re.M))


def _built(cell, cells_dir):
    """(GDS path or None, reason)."""
    gds, meta = cells_dir / f"{cell}.gds", cells_dir / f"{cell}.json"
    if meta.exists():
        err = json.loads(meta.read_text()).get("error")
        if err:
            return None, f"not built: {err[:160]}"
    if not gds.exists():
        return None, "not built yet (python -m olkeep.build <lab>)"
    return gds, ""


def available(cells, lib=LIB, cells_dir=CELLS, need_liberty=True):
    """(Views of the usable cells, {cell: why it is missing}). need_liberty=False: cells with
    a GDS and a LEF macro are usable (the timing-blind reach probe), and no Liberty is given."""
    lef = Path(lib) / "olkeep.lef"
    libs = {c: Path(lib) / f"olkeep_{c}.lib" for c in CORNERS}
    macros = lef_macros(lef)
    timed = {c: liberty_cells(p) for c, p in libs.items()}
    views, missing = Views(lef=lef, libs=libs), {}
    for cell in sorted(cells):
        gds, why = _built(cell, Path(cells_dir))
        if gds is None:
            missing[cell] = why
        elif cell not in macros:
            missing[cell] = f"no LEF macro in {lef.relative_to(ROOT) if lef.is_relative_to(ROOT) else lef}"
        else:
            # the GDS merge wants a GDS for every LEF macro, used or not
            views.gds.append(gds)
            if need_liberty and cell not in timed["typ"]:
                missing[cell] = f"no Liberty cell in {libs['typ'].name}"
            else:
                views.cells.append(cell)
    # ORFS times the ihp-sg13g2 flow with the typical Liberty only (slow/fast are read when
    # CORNERS is set); a corner file is passed on when it holds every cell used
    views.libs = {c: p for c, p in libs.items() if need_liberty and views.cells
                  and all(x in timed[c] for x in views.cells)}
    return views, missing


def fresh_lef(out_dir):
    """The project's LEF writer (olkeep.views.lef) run on the cells built in this tree, into
    out_dir/olkeep.lef: the reach probe then sees exactly the GDS it merges."""
    from ..views.lef import write_lef
    from ..views.roles import built_cells
    Path(out_dir).mkdir(parents=True, exist_ok=True)
    return write_lef(built_cells(), Path(out_dir) / "olkeep.lef")
