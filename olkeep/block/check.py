"""DRC and LVS of the routed block's merged GDS, through olkeep/kit.py.

DRC: the kit's run_drc.py with --no_density on the whole block.
LVS: the kit's deck in deep (hierarchical) mode against a schematic that was not derived from
the layout: the routed netlist as CDL (OpenROAD write_cdl, filler and decap instances
included, since they are in the layout: decaps hold devices, fillers hold only rails) on top
of the kit's cell CDL and the labs' hand-written CDLs.
"""
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

from .. import kit
from ..lab import all_labs, load_lab
from .design import TOP

DRC_MP = 3


def lab_cdls(cells):
    """{cell: labs/<lab>/<cell>.cdl} for the lab cells named."""
    out = {}
    for lab in all_labs():
        for c in load_lab(lab).cells:
            if c.name in cells:
                out[c.name] = c.cdl
    return out


def write_cdl(odb, out, cells):
    """Routed netlist as CDL, with fillers, pin orders from the kit and lab CDLs."""
    masters = [kit.stdcell_cdl(), *lab_cdls(cells).values()]
    tcl = Path(out).with_suffix(".tcl")
    tcl.write_text(f"read_db {odb}\n"
                   f"write_cdl -include_fillers -masters {{{' '.join(map(str, masters))}}} {out}\n")
    p = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(tcl)],
                       capture_output=True, text=True, env=kit.orfs_env())
    if p.returncode or not Path(out).exists():
        raise kit.KitError(f"write_cdl failed:\n{(p.stdout + p.stderr)[-2000:]}")
    return Path(out)


def schematic(routed_cdl, out, cells):
    """One file: kit cell CDL, lab cell CDLs, then the block."""
    parts = [kit.stdcell_cdl().read_text()]
    parts += [Path(p).read_text() for p in lab_cdls(cells).values()]
    parts.append(Path(routed_cdl).read_text())
    Path(out).write_text("\n".join(parts))
    return Path(out)


@dataclass
class CheckResult:
    drc: kit.DrcResult
    lvs: kit.LvsResult


def check(results_dir, out_dir, cells, name, log=print):
    """DRC and LVS of results_dir/6_final.gds; files under out_dir/{drc,lvs}."""
    out_dir = Path(out_dir).resolve()
    out_dir.mkdir(parents=True, exist_ok=True)
    gds = Path(results_dir) / "6_final.gds"
    t = time.time()
    routed = write_cdl(Path(results_dir) / "6_final.odb", out_dir / f"{TOP}_routed.cdl", cells)
    sch = schematic(routed, out_dir / f"{TOP}_lvs.cdl", cells)
    lvs = kit.run_lvs(gds, sch, TOP, out_dir / "lvs", run_mode="deep")
    log(f"[stage] block {name} lvs: {time.time() - t:.1f} s, "
        f"{'match' if lvs.match else 'MISMATCH'}")
    t = time.time()
    drc = kit.run_drc(gds, TOP, out_dir / "drc", mp=DRC_MP)
    log(f"[stage] block {name} drc: {time.time() - t:.1f} s, "
        f"{drc.count()} violation(s){'' if drc.clean else ': ' + str({k: len(v) for k, v in drc.violations.items()})}")
    return CheckResult(drc, lvs)
