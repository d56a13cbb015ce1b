"""Run ORFS on the block in ONE make invocation (per-target invocations re-run the earlier
stages: SYNTH_NETLIST_FILES re-copies the SDC, which makes every later result out of date),
split its output into one log per stage (build/block/<variant>/logs/<stage>.log) and print
the wall time of each stage as it ends."""
import re
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

from .. import kit
from .config import NUM_CORES
from .design import TOP

STAGES = ("synth", "floorplan", "place", "cts", "grt", "route", "finish")
# ORFS step names (flow.sh <step> <script>) -> stage
_STEP = re.compile(r"scripts/(?:flow|synth)\.sh\s+(\S+)")
_PREFIX = (("1", "synth"), ("2", "floorplan"), ("3", "place"), ("4", "cts"), ("5_1", "grt"),
           ("5_2", "route"), ("5_3", "route"), ("6", "finish"))


def stage_of(line):
    """The stage a make output line starts, or None."""
    m = _STEP.search(line)
    if not m:
        return None
    step = Path(m.group(1)).name
    if step.endswith(".tcl"):      # synth.sh <script> <log>
        return "synth"
    for pre, st in _PREFIX:
        if step.startswith(pre + "_") or step == pre:
            return st
    return None


@dataclass
class FlowResult:
    variant_dir: Path
    stages: dict = field(default_factory=dict)     # stage -> seconds
    ok: bool = False
    last: str | None = None                        # the stage running when make stopped

    def _dir(self, kind):
        return self.variant_dir / "work" / kind / "ihp-sg13g2" / TOP / "base"

    @property
    def results(self):
        return self._dir("results")

    @property
    def reports(self):
        return self._dir("reports")

    @property
    def orfs_logs(self):
        return self._dir("logs")


def make_cmd(config, work, *targets):
    return ["make", "-f", str(kit.orfs_makefile()), f"DESIGN_CONFIG={config}",
            f"WORK_HOME={work}", f"NUM_CORES={NUM_CORES}", *targets]


def run_flow(variant_dir, config, upto="finish", log=print):
    """make <upto>; returns the stages' wall times and whether make succeeded."""
    variant_dir = Path(variant_dir).resolve()
    logs = variant_dir / "logs"
    logs.mkdir(parents=True, exist_ok=True)
    res = FlowResult(variant_dir)
    cur, t0, f = "synth", time.time(), open(logs / "synth.log", "w")

    def close(stage, start):
        res.stages[stage] = res.stages.get(stage, 0.0) + time.time() - start
        log(f"[stage] block {variant_dir.name} {stage}: {res.stages[stage]:.1f} s")

    p = subprocess.Popen(make_cmd(config, variant_dir / "work", upto), stdout=subprocess.PIPE,
                         stderr=subprocess.STDOUT, text=True, env=kit.orfs_env(), cwd=variant_dir)
    for line in p.stdout:
        st = stage_of(line)
        if st and st != cur:
            f.close()
            close(cur, t0)
            cur, t0 = st, time.time()
            f = open(logs / f"{cur}.log", "a")
        f.write(line)
    p.wait()
    f.close()
    close(cur, t0)
    res.ok, res.last = p.returncode == 0, cur
    if not res.ok:
        log(f"[stage] block {variant_dir.name}: make {upto} FAILED in {cur}, see {logs / (cur + '.log')}")
    return res
