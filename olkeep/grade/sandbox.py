"""Untrusted submissions in, one checked GDS per lab cell out.

A submission is a GDS file or a klayout.db Python script. A script runs in a subprocess
(runner.py) from a fresh temporary folder, with rlimits on CPU time, address space,
file size and open files, a wall-clock timeout, its own process group (killed as a whole),
and an audit hook refusing and recording writes outside the folder. It must leave exactly
one .gds in its folder (sys.argv[1] suggests `out.gds`). Any GDS, produced or submitted, is
read only after a size and header check, and then held to cell-count and shape-count limits.

Every problem is a SubmissionError with a one-line reason for the score sheet; nothing here
lets a traceback through.
"""
import json
import os
import resource
import shutil
import signal
import subprocess
import sys
import tempfile
import time
from pathlib import Path

import klayout.db as db

MAX_GDS_BYTES = 32 * 2**20
MAX_CELLS = 500
MAX_SHAPES = 2_000_000
SCRIPT_TIMEOUT_S = 60.0    # CPU seconds a script may use: the limit that decides, on any machine
WALL_FACTOR = 10           # wall clock only catches a script that sleeps: 10x its CPU budget
SCRIPT_MEM_BYTES = 3 * 2**30
SCRIPT_FSIZE_BYTES = 64 * 2**20
RUNNER = Path(__file__).resolve().parent / "runner.py"


class SubmissionError(Exception):
    """The submission cannot be graded; str(e) is the reason shown on the score sheet."""


def _limits(cpu_s, mem, fsize):
    def apply():
        os.setsid()
        resource.setrlimit(resource.RLIMIT_CPU, (int(cpu_s), int(cpu_s) + 1))
        resource.setrlimit(resource.RLIMIT_AS, (mem, mem))
        resource.setrlimit(resource.RLIMIT_FSIZE, (fsize, fsize))
        resource.setrlimit(resource.RLIMIT_NOFILE, (256, 256))
        resource.setrlimit(resource.RLIMIT_CORE, (0, 0))
    return apply


def _last_line(text):
    lines = [l.strip() for l in text.strip().splitlines() if l.strip()]
    return lines[-1][:200] if lines else ""


def run_script(script, keep_dir, timeout_s=SCRIPT_TIMEOUT_S, mem_bytes=SCRIPT_MEM_BYTES):
    """Run a submission script; returns (gds path copied into keep_dir, notes list)."""
    script = Path(script).resolve()
    keep_dir = Path(keep_dir)
    keep_dir.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(prefix="olkeep_sub_") as tmp:
        tmp = Path(tmp)
        folder = tmp / "work"
        folder.mkdir()
        audit = tmp / "audit.jsonl"
        shutil.copy(script, folder / script.name)
        env = {"PATH": "/usr/bin:/bin", "HOME": str(folder), "TMPDIR": str(folder),
               "LANG": "C.UTF-8"}
        cmd = [sys.executable, "-I", "-B", str(RUNNER), str(folder / script.name), str(folder),
               str(audit)]
        t = time.time()
        p = subprocess.Popen(cmd, cwd=folder, env=env, stdout=subprocess.PIPE,
                             stderr=subprocess.PIPE, text=True,
                             preexec_fn=_limits(timeout_s, mem_bytes, SCRIPT_FSIZE_BYTES))
        try:
            out, err = p.communicate(timeout=timeout_s * WALL_FACTOR)
        except subprocess.TimeoutExpired:
            os.killpg(p.pid, signal.SIGKILL)
            p.communicate()
            raise SubmissionError(f"script did not finish within {timeout_s * WALL_FACTOR:.0f} s "
                                  "of wall time (killed; it was waiting, not computing)")
        secs = time.time() - t
        events = []
        if audit.exists():
            for line in audit.read_text().splitlines():
                try:
                    events.append(json.loads(line))
                except ValueError:
                    pass
        if events:
            what = "; ".join(f"{e['event']}: {e['detail']}" for e in events[:3])
            raise SubmissionError(f"script tried to act outside its folder (refused): {what}")
        if p.returncode != 0:
            if p.returncode == -signal.SIGXCPU:   # RLIMIT_CPU's soft limit, nothing else sends it
                raise SubmissionError(f"script did not finish within {timeout_s:.0f} s of CPU time (killed)")
            if p.returncode < 0:
                sig = signal.Signals(-p.returncode).name
                raise SubmissionError(f"script killed by {sig} (time or memory limit)")
            msg = _last_line(err) or f"exit code {p.returncode}"
            raise SubmissionError(f"script failed: {msg}")
        made = [f for f in folder.rglob("*") if f.is_file() and f.name != script.name]
        gds = [f for f in made if f.suffix.lower() in (".gds", ".gds2", ".gdsii")]
        if not gds:
            raise SubmissionError("script ran but wrote no .gds file in its folder")
        if len(gds) > 1:
            raise SubmissionError(f"script wrote {len(gds)} GDS files ({', '.join(g.name for g in gds)}); one expected")
        notes = [f"script ran in {secs:.1f} s"]
        extra = [f.name for f in made if f not in gds]
        if extra:
            notes.append("script also wrote (ignored): " + ", ".join(extra[:5]))
        dest = keep_dir / "submitted.gds"
        shutil.copy(gds[0], dest)
        return dest, notes


def read_gds(path):
    """Layout of a submitted GDS, within limits; raises SubmissionError with the reason."""
    path = Path(path)
    if not path.is_file():
        raise SubmissionError(f"{path.name}: no such file")
    size = path.stat().st_size
    if size == 0:
        raise SubmissionError("empty file")
    if size > MAX_GDS_BYTES:
        raise SubmissionError(f"file is {size / 2**20:.1f} MB, limit {MAX_GDS_BYTES // 2**20} MB")
    with open(path, "rb") as f:
        head = f.read(4)
    # a GDSII stream opens with the HEADER record: length 6, type 0x00, datatype 0x02
    if len(head) < 4 or head[2:4] != b"\x00\x02":
        raise SubmissionError("not a GDSII file (no HEADER record at the start)")
    ly = db.Layout()
    try:
        ly.read(str(path))
    except Exception as e:   # klayout's reader message, first line only
        raise SubmissionError(f"GDS could not be read: {str(e).splitlines()[0][:160]}")
    if ly.cells() > MAX_CELLS:
        raise SubmissionError(f"{ly.cells()} cells, limit {MAX_CELLS}")
    n = 0
    for li in ly.layer_indexes():
        for c in ly.each_cell():
            n += c.shapes(li).size()
    if n > MAX_SHAPES:
        raise SubmissionError(f"{n} shapes, limit {MAX_SHAPES}")
    return ly


def load(submission, work_dir, timeout_s=SCRIPT_TIMEOUT_S):
    """(layout, notes) for a GDS or .py submission."""
    sub = Path(submission)
    notes = []
    if sub.suffix == ".py":
        if not sub.is_file():
            raise SubmissionError(f"{sub.name}: no such file")
        gds, notes = run_script(sub, work_dir, timeout_s=timeout_s)
    else:
        gds = sub
    return read_gds(gds), notes
