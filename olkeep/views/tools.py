"""The open tools that read the views: OpenROAD, OpenSTA, Yosys, Icarus Verilog.

Each call runs a script in a fresh process and returns (exit code, combined output, the
output's warning/error lines). Nothing here knows a kit path (kit.py does)."""
import re
import shutil
import subprocess
from pathlib import Path

from ..kit import KitError

# OpenROAD/OpenSTA print "[WARNING ...]" / "Warning: ..."; Yosys "Warning:"; all "Error"
_BAD = re.compile(r"^\s*(\[(WARNING|ERROR)[^\]]*\]|warning:|error:|Warning|Error)", re.I | re.M)


def _exe(name):
    p = shutil.which(name)
    if not p:
        raise KitError(f"tool not on PATH: {name}")
    return p


def _run(cmd, cwd=None, timeout=600):
    p = subprocess.run(cmd, capture_output=True, text=True, cwd=cwd, timeout=timeout)
    out = p.stdout + p.stderr
    bad = [l.strip() for l in out.splitlines() if _BAD.match(l)]
    return p.returncode, out, bad


def openroad(script: Path, timeout=600):
    return _run([_exe("openroad"), "-no_init", "-no_splash", "-exit", str(script)], timeout=timeout)


def sta(script: Path, timeout=600):
    return _run([_exe("sta"), "-no_init", "-no_splash", "-exit", str(script)], timeout=timeout)


def yosys(script: Path, timeout=600):
    return _run([_exe("yosys"), "-q", "-s", str(script)], timeout=timeout)


def iverilog(out: Path, sources, timeout=600):
    return _run([_exe("iverilog"), "-g2012", "-o", str(out)] + [str(s) for s in sources], timeout=timeout)


def vvp(compiled: Path, cwd=None, timeout=600):
    return _run([_exe("vvp"), "-n", str(compiled)], cwd=cwd, timeout=timeout)
