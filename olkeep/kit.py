"""The one module that knows where the IHP SG13G2 kit is and how its tools are called.

Every kit path and every kit tool invocation goes through here. Results come back as data:
DRC violations per rule with locations, LVS match with the mismatch text.
"""
import os
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path


class KitError(RuntimeError):
    """A kit file or tool is missing, or a tool could not run."""


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    p = Path(root) / "ihp-sg13g2"
    if not p.is_dir():
        raise KitError(f"IHP SG13G2 kit not found at {p} (set PDK_ROOT)")
    return p


def kit_file(rel: str) -> Path:
    p = pdk_root() / rel
    if not p.exists():
        raise KitError(f"kit file missing: {p}")
    return p


def stdcell_gds() -> Path:
    return kit_file("libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds")


def stdcell_cdl() -> Path:
    return kit_file("libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl")


def stdcell_spice() -> Path:
    return kit_file("libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")


def stdcell_lib(corner="typ_1p20V_25C") -> Path:
    return kit_file(f"libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{corner}.lib")


def stdcell_verilog() -> list:
    """The kit's Verilog models of sg13g2_stdcell (cells and their UDPs)."""
    d = kit_file("libs.ref/sg13g2_stdcell/verilog")
    return [d / "sg13g2_stdcell.v", d / "sg13g2_udp.v"]


def stdcell_libs() -> dict:
    """{'typ_1p20V_25C': path, ...}: every Liberty corner the kit ships for sg13g2_stdcell."""
    d = kit_file("libs.ref/sg13g2_stdcell/lib")
    return {p.stem.removeprefix("sg13g2_stdcell_"): p for p in sorted(d.glob("sg13g2_stdcell_*.lib"))}


def tech_lef() -> Path:
    return kit_file("libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef")


def stdcell_lef() -> Path:
    return kit_file("libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef")


def layer_map() -> Path:
    return kit_file("libs.tech/klayout/tech/sg13g2.lyp")


def drc_rule_decks() -> dict:
    """The rule files run_drc.py runs with --no_density (its table decks and, unless
    --disable_extra_rules, the maximal deck; density and antenna are separate switches),
    the layer definitions and the rule-value table they read."""
    d = kit_file("libs.tech/klayout/tech/drc")
    tables = sorted(p for sub in ("feol", "beol", "forbidden", "geometry", "pin")
                    for p in (d / "rule_decks" / sub).glob("*.drc"))
    return {"definitions": [d / "rule_decks" / "layers_def.drc", d / "ihp-sg13g2.drc"],
            "rules": tables + [d / "rule_decks" / "sg13g2_maximal.drc"],
            "table": d / "rule_decks" / "sg13g2_tech_default.json"}


def spiceinit() -> Path:
    return kit_file("libs.tech/ngspice/.spiceinit")


def mos_corner_lib() -> str:
    """Name of the lv MOS corner library, found on the .spiceinit sourcepath."""
    kit_file("libs.tech/ngspice/models/cornerMOSlv.lib")
    return "cornerMOSlv.lib"


CORNERS = ("mos_tt", "mos_ss", "mos_ff", "mos_sf", "mos_fs")


def _tool(name: str) -> str:
    p = shutil.which(name)
    if not p:
        raise KitError(f"tool not on PATH: {name}")
    return p


def kit_python() -> str:
    """Python with klayout.db for the kit's run_drc.py / run_lvs.py."""
    exe = os.environ.get("PYTHON_EXE")
    if exe and Path(exe).exists():
        return exe
    return sys.executable


def kit_env() -> dict:
    env = dict(os.environ)
    env["PDK_ROOT"] = str(pdk_root().parent)
    env["PDK"] = "ihp-sg13g2"
    return env


# ---------------------------------------------------------------- DRC
@dataclass
class DrcResult:
    clean: bool
    violations: dict = field(default_factory=dict)   # rule -> [(x1,y1,x2,y2) um]
    seconds: float = 0.0
    log: str = ""

    def count(self):
        return sum(len(v) for v in self.violations.values())

    def rules_in(self, box):
        """Rules violated inside box (x1,y1,x2,y2)."""
        x1, y1, x2, y2 = box
        out = {}
        for rule, locs in self.violations.items():
            n = sum(1 for (a, b, c, d) in locs if c >= x1 and a <= x2 and d >= y1 and b <= y2)
            if n:
                out[rule] = n
        return out


def _read_lyrdb(path: Path) -> dict:
    import klayout.db  # noqa: F401  (binds the geometry types rdb values return)
    import klayout.rdb as rdb
    r = rdb.ReportDatabase("drc")
    r.load(str(path))
    cats = {c.rdb_id(): c.name() for c in r.each_category()}
    out = {}
    for item in r.each_item():
        rule = cats.get(item.category_id(), "?")
        boxes = []
        for v in item.each_value():
            for attr in ("box", "polygon", "edge_pair", "edge"):
                getter = getattr(v, "is_" + attr, None)
                if getter and getter():
                    b = getattr(v, attr)().bbox() if attr != "box" else v.box()
                    boxes.append((b.left, b.bottom, b.right, b.top))
                    break
        out.setdefault(rule, []).extend(boxes or [(0, 0, 0, 0)])
    return out


def run_drc(gds: Path, topcell: str, run_dir: Path, timeout=1800, mp=None) -> DrcResult:
    """The kit's run_drc.py, always with --no_density, on one top cell, in flat mode
    (mp: the kit's own --mp, worker processes for a big layout)."""
    gds, run_dir = Path(gds).resolve(), Path(run_dir).resolve()
    if not gds.exists():
        raise KitError(f"GDS missing: {gds}")
    script = kit_file("libs.tech/klayout/tech/drc/run_drc.py")
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    cmd = [kit_python(), str(script), f"--path={gds}", f"--topcell={topcell}",
           f"--run_dir={run_dir}", "--no_density", "--run_mode=flat"] + ([f"--mp={mp}"] if mp else [])
    # flat mode: every marker is in top-cell coordinates, so it can be placed on the layout
    t = time.time()
    p = subprocess.run(cmd, capture_output=True, text=True, env=kit_env(), timeout=timeout)
    secs = time.time() - t
    dbs = sorted(run_dir.glob("*_full.lyrdb")) or sorted(run_dir.glob("*.lyrdb"))
    if not dbs:
        raise KitError(f"run_drc.py produced no report (exit {p.returncode}):\n{p.stdout[-2000:]}\n{p.stderr[-2000:]}")
    viol = {}
    for d in dbs:
        for k, v in _read_lyrdb(d).items():
            viol.setdefault(k, []).extend(v)
    return DrcResult(clean=not viol, violations=viol, seconds=secs, log=p.stdout[-4000:])


# ---------------------------------------------------------------- LVS
@dataclass
class LvsResult:
    match: bool
    text: str
    seconds: float = 0.0
    extracted: Path | None = None


def run_lvs(gds: Path, netlist: Path, topcell: str, run_dir: Path, timeout=900,
            run_mode="flat") -> LvsResult:
    """The kit's run_lvs.py. It exits 0 on a mismatch, so the verdict is read from its log.
    run_mode "deep" (hierarchical) is the one for a placed block of cells."""
    gds, netlist, run_dir = Path(gds).resolve(), Path(netlist).resolve(), Path(run_dir).resolve()
    for f in (gds, netlist):
        if not f.exists():
            raise KitError(f"LVS input missing: {f}")
    script = kit_file("libs.tech/klayout/tech/lvs/run_lvs.py")
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    cmd = [kit_python(), str(script), f"--layout={gds}", f"--netlist={netlist}",
           f"--topcell={topcell}", f"--run_dir={run_dir}", f"--run_mode={run_mode}"]
    t = time.time()
    p = subprocess.run(cmd, capture_output=True, text=True, env=kit_env(), timeout=timeout)
    secs = time.time() - t
    text = p.stdout + p.stderr
    for lg in run_dir.glob("*.log"):
        text += lg.read_text(errors="replace")
    match = "Congratulations! Netlists match" in text and "Netlists don't match" not in text
    ext = next(iter(run_dir.glob("*_extracted.cir")), None)
    if not match:
        keep = [l for l in text.splitlines() if re.search(r"ERROR|WARNING|mismatch|FAIL|match", l)]
        text = "\n".join(keep[-60:]) or text[-3000:]
    return LvsResult(match=match, text=text, seconds=secs, extracted=ext)


# ---------------------------------------------------------------- OpenROAD-flow-scripts
def flow_home() -> Path:
    """ORFS's flow/ directory ($FLOW_HOME)."""
    p = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    if not (p / "Makefile").exists():
        raise KitError(f"OpenROAD-flow-scripts not found at {p} (set FLOW_HOME)")
    return p


def orfs_makefile() -> Path:
    return flow_home() / "Makefile"


def orfs_env() -> dict:
    """Environment for ORFS: the kit's env plus FLOW_HOME; tools come from PATH."""
    for t in ("openroad", "yosys", "klayout"):
        _tool(t)
    env = kit_env()
    env["FLOW_HOME"] = str(flow_home())
    return env


# ---------------------------------------------------------------- ngspice
@dataclass
class SpiceResult:
    ok: bool
    measures: dict
    stdout: str
    seconds: float


_MEAS = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)", re.M)


def run_ngspice(deck: Path, timeout=600) -> SpiceResult:
    """ngspice -b on a deck, with the kit's .spiceinit beside it and PDK set."""
    deck = Path(deck).resolve()
    exe = _tool("ngspice")
    init = deck.parent / ".spiceinit"
    if not init.exists():
        shutil.copy(spiceinit(), init)
    t = time.time()
    p = subprocess.run([exe, "-b", deck.name], cwd=deck.parent, capture_output=True, text=True,
                       env=kit_env(), timeout=timeout)
    out = p.stdout + p.stderr
    meas = {m.group(1).lower(): float(m.group(2)) for m in _MEAS.finditer(p.stdout)}
    # a .meas that finds no crossing or no vector prints "Error: ..." and is no failure; an aborted
    # analysis is ("run simulation(s) aborted"), even though it prints stray "x = n" lines.
    # "timestep too small" alone is not: ngspice also warns so while it recovers
    failed = p.returncode != 0 or re.search(
        r"simulation\(s\) aborted|^Error: Could not find include", out, re.M) is not None
    return SpiceResult(ok=not failed, measures=meas, stdout=out, seconds=time.time() - t)


# ---------------------------------------------------------------- klayout-pex
def kpex_exe() -> str:
    p = Path(sys.executable).parent / "kpex"
    if not p.exists():
        raise KitError(f"kpex not found beside {sys.executable}; run `make venv`")
    return str(p)


@dataclass
class KpexResult:
    netlist: Path | None      # <cell>_k25d_pex_netlist.spice
    mode: str
    check_ok: bool            # kpex's own consistency check of the RC netlist (exit code)
    lvs_match: bool           # kpex's LVS of layout vs the given schematic
    lvsdb: Path | None
    log: str = ""
    seconds: float = 0.0


def run_kpex(gds: Path, cell: str, schematic: Path, out_dir: Path, mode="CC", timeout=900,
             check=True) -> KpexResult:
    """klayout-pex 2.5D extraction with the kit's ihp-sg13g2 stack (`kpex extract`).

    With check=True kpex fails the run (after writing the netlist) when the netlist is
    inconsistent with its LVS netlist (e.g. a device terminal off its net's resistor network);
    that verdict comes back as check_ok. Raises KitError only when no netlist was written."""
    out_dir = Path(out_dir).resolve()
    cmd = [kpex_exe(), "extract", "--pdk", "ihp-sg13g2", "--gds", str(Path(gds).resolve()),
           "--cell", cell, "--schematic", str(Path(schematic).resolve()), "--2.5D",
           "--mode", mode, "--check", "true" if check else "false", "--out-dir", str(out_dir)]
    for old in out_dir.glob(f"*__{cell}/*_k25d_pex_netlist.spice"):
        old.unlink()
    t = time.time()
    p = subprocess.run(cmd, capture_output=True, text=True, env=kit_env(), timeout=timeout)
    secs = time.time() - t
    run = out_dir / f"{Path(gds).stem}__{cell}"
    net = next(iter(run.glob("*_k25d_pex_netlist.spice")), None)
    text = p.stdout + p.stderr
    if net is None:
        raise KitError(f"kpex wrote no netlist for {cell} (exit {p.returncode}):\n{text[-3000:]}")
    log = ""
    for lg in run.glob("*_lvs.log"):
        log += lg.read_text(errors="replace")
    lvs_ok = "Netlists match" in log and "Netlists don't match" not in log
    lvsdb = next(iter(run.glob("*.lvsdb.gz")), None)
    return KpexResult(net, mode, p.returncode == 0, lvs_ok, lvsdb, text[-6000:], secs)
