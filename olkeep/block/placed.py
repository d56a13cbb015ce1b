"""DRC of the placed block when routing stops: the cells as placed after CTS, with ORFS's
fillers and decaps, the power grid and no signal wires, merged to GDS the way ORFS merges
(its def2stream.py and klayout.lyt) and checked by the kit's run_drc.py --no_density.
It answers one question while the pins are out of reach: do the lab cells sit DRC-clean
among their neighbours (both orientations, fillers, decaps, kit cells)?"""
import subprocess
from pathlib import Path

from .. import kit
from .check import DRC_MP
from .config import Views
from .design import TOP
from .run import make_cmd

FILLERS = "sg13g2_fill_1 sg13g2_fill_2 sg13g2_decap_4 sg13g2_decap_8"   # the platform's FILL_CELLS


def _run(cmd, log, **kw):
    with open(log, "w") as f:
        p = subprocess.run(cmd, stdout=f, stderr=subprocess.STDOUT, env=kit.orfs_env(), **kw)
    if p.returncode:
        raise kit.KitError(f"{cmd[0]} failed, see {log}")


def placed_gds(variant_dir, config, results, views: Views):
    """results/4_cts.odb + fillers -> results/placed_fill.def -> variant_dir/placed_fill.gds."""
    d, logs = Path(variant_dir), Path(variant_dir) / "logs"
    df = Path(results) / "placed_fill.def"     # beside 6_final.def: the lyt's LEF paths are relative to it
    tcl = d / "placed_fill.tcl"
    tcl.write_text(f"read_db {Path(results) / '4_cts.odb'}\nfiller_placement {{{FILLERS}}}\nwrite_def {df}\n")
    _run(["openroad", "-no_init", "-no_splash", "-exit", str(tcl)], logs / "placed_fill.log")
    work = d / "work"
    _run(make_cmd(config, work, "do-klayout_tech", "do-klayout"), logs / "placed_lyt.log", cwd=d)
    lyt = work / "objects" / "ihp-sg13g2" / TOP / "base" / "klayout.lyt"
    platform = kit.flow_home() / "platforms" / "ihp-sg13g2"
    gds = [platform / "gds" / "sg13g2_stdcell.gds", *views.gds]
    out = d / "placed_fill.gds"
    _run(["klayout", "-zz", "-rd", f"design_name={TOP}", "-rd", f"in_def={df}",
          "-rd", f"in_files={' '.join(map(str, gds))}", "-rd", "seal_file=", "-rd", f"out_file={out}",
          "-rd", f"tech_file={lyt}", "-rd", f"layer_map={platform / 'sg13g2.map'}",
          "-r", str(kit.flow_home() / "util" / "def2stream.py")], logs / "placed_merge.log")
    return out


def placed_drc(variant_dir, config, results, views, log=print):
    gds = placed_gds(variant_dir, config, results, views)
    r = kit.run_drc(gds, TOP, Path(variant_dir) / "placed_drc", mp=DRC_MP)
    log(f"[stage] block {Path(variant_dir).name} placed DRC: {r.seconds:.1f} s, {r.count()} violation(s)"
        f"{'' if r.clean else ': ' + str({k: len(v) for k, v in r.violations.items()})}")
    return r
