"""reports/characterization.md: what the Liberty offers per cell and corner, what failed, and
the wall time per corner (the run that wrote it)."""
import json
from pathlib import Path

from . import corners as C
from .liberty import passing_rectangle

ROOT = Path(__file__).resolve().parents[2]
REPORT = ROOT / "reports" / "characterization.md"
AIM_MIN = 10.0     # all cells, three corners, minutes (on 8 cores)


# the characterizer before runs.py (one circuit of 49 instances per session, commit 4fa6681),
# as its reports and commit messages recorded it
BEFORE = ("Before (commit 4fa6681, every table point an instance of one circuit per session, "
          "flip-flop setup/hold on one bench deck per round): typ alone 1087 s wall with `python -m "
          "olkeep.views liberty --corner typ -j 7`; the three corners' ngspice sessions took 6334 s "
          "(tables) + 4576 s (domino constraint rounds) + the flip-flop searches, at least 61 min "
          "with 3 sessions at a time.")


NUMERICS = ("How far the run-per-point numerics (reltol 1e-4, trtol 0.05, 50 ps step cap) move the typ "
            "tables from the one-circuit sessions before, and how far each is from a 2 ps / reltol 1e-5 run: "
            "reports/char-accuracy.md (`python -m olkeep.views.libdiff --report`).")


PROFILE = ("Where the time went before (olk_dom_and2_k, typ, its 52 instances in one circuit, ngspice "
           "`rusage all`): 5919 Newton iterations at 2084 time points, 20 s of the 28 s evaluating the "
           "devices of every instance at every point; each instance alone takes about 1600 iterations at "
           "600-700 points, and loading a circuit about 0.17 s: hence one run per point, the circuit loaded "
           "once and altered (olkeep/views/runs.py).")


def _constraint_seconds(cn, name):
    """ngspice seconds of a cell's setup/hold sessions as measured when they ran (the cache keeps them)."""
    from . import char
    rel = Path(cn) / "constraints" / name
    folder = next((b / rel for b in (char.OUT, char.CACHE) if (b / rel).is_dir()), char.OUT / rel)
    return sum(json.loads(f.read_text()).get("seconds", 0.0)
               for f in list(folder.glob("round*.json")) + list(folder.glob("flop.json")))


def _session_seconds(runs):
    """{corner: (tables s, constraint s)}: table sessions, domino constraint rounds, flip-flop searches."""
    return {cn: (sum(c["char"]["seconds"] for c in cells),
                 sum(_constraint_seconds(cn, c["target"].name) for c in cells)) for cn, cells in runs.items()}


def _per_cell(runs):
    """Markdown rows: per cell, its tables' and setup/hold's ngspice seconds at each corner."""
    names = sorted({c["target"].name for cells in runs.values() for c in cells})
    L = ["| cell | " + " | ".join(f"{cn} tables s | {cn} setup/hold s" for cn in runs) + " |",
         "|---|" + "---|---|" * len(runs)]
    for n in names:
        cols = []
        for cn, cells in runs.items():
            c = next((c for c in cells if c["target"].name == n), None)
            cols += [f"{c['char']['seconds']:.0f}", f"{_constraint_seconds(cn, n):.0f}"] if c else ["-", "-"]
        L.append(f"| {n} | " + " | ".join(cols) + " |")
    return L


def write(runs, walls, jobs, forced, problems):
    """runs: {corner: [cell dicts]}; walls: {corner: s}."""
    slews, loads = C.indices()
    total = sum(walls.values()) / 60
    secs = _session_seconds(runs)
    L = ["# Characterization of the reference cells", "",
         "Regenerate: `make liberty` (cached by extracted netlist + deck); the wall time below comes from "
         f"{f'`python -m olkeep.views liberty -j {jobs} --force` (cache ignored; `make bench-char`)' if forced else 'the run that wrote this file'}: "
         f"{jobs} ngspice sessions at a time on a shared 8-core machine. One session per cell and corner; "
         "each table point is its own transient run in it (olkeep/views/runs.py); setup/hold take 3 more "
         "sessions per cell (n-section rounds, each copy its own run: olkeep/views/constraints.py).", "",
         "| corner | kit name | cells | tables simulated (rest cached) | ngspice s of the tables | "
         "ngspice s of setup/hold | wall s of this run |",
         "|---|---|---|---|---|---|---|"]
    for cn, w in walls.items():
        sim = [c for c in runs[cn] if not c["char"].get("cached")]
        L.append(f"| {cn} | {C.corner(cn).kit_name} | {len(runs[cn])} | {len(sim)} | {secs[cn][0]:.0f} | "
                 f"{secs[cn][1]:.0f} | {w:.0f} |")
    fresh = all(not c["char"].get("cached") for cs in runs.values() for c in cs)
    L += ["", BEFORE, "", PROFILE, "", NUMERICS, "", "Per cell (ngspice seconds of its sessions):", ""] \
        + _per_cell(runs) + [""]
    tab = sum(a for a, _ in secs.values())
    con = sum(b for _, b in secs.values())
    if len(runs) == 3 and not (fresh and len(walls) == 3):
        low = (tab + con) / 3 / 60
        L += [f"Session time (characterization of all cells, three corners, under {AIM_MIN:g} min): the ngspice "
              f"sessions took {tab:.0f} s (tables) + {con:.0f} s (setup/hold), {low:.1f} min with 3 sessions "
              f"at a time: {'met' if low <= AIM_MIN else '**NOT met**'}.", ""]
    if fresh and len(walls) == 3:
        L += [f"Wall time (characterization of all cells, three corners, under {AIM_MIN:g} min): "
              f"{total:.1f} min with {jobs} sessions at a time: {'met' if total <= AIM_MIN else '**NOT met**'}.", ""]
    else:
        L += ["This run reused cached results, so its wall time is not the characterization time: "
              "`make bench-char` measures that (cache ignored). The ngspice columns sum the sessions' "
              "own times as they were measured when simulated.", ""]
    L += [
          "## What each Liberty offers", "",
          "A table point fails when the output does not reach 10 % / 90 % of VDD (or a flip-flop does not "
          "capture). Each arc offers the largest rectangle of the kit's slews x loads that passed; the input's "
          "max_transition and the output's max_capacitance say where it stops.", "",
          "| corner | cell | arc | slews x loads | max slew ns | max load pF | first failure |", "|---|---|---|---|---|---|---|"]
    restricted = []
    for cn, cells in runs.items():
        for c in sorted(cells, key=lambda c: c["target"].name):
            for aid, a in sorted(c["char"]["arcs"].items()):
                ni, nj = passing_rectangle(a["points"])
                fails = [f for *_, f in a["points"] if f]
                L.append(f"| {cn} | {c['target'].name} | {aid} | {ni} x {nj} | {slews[ni - 1]:g} | {loads[nj - 1]:g} | "
                         f"{(fails[0][0] if fails else '-').replace('|', '/')} |")
                if (ni, nj) != (7, 7):
                    restricted.append((cn, c["target"].name, aid, ni, nj))
    L += [""]
    for cn, name, aid, ni, nj in restricted:
        L.append(f"- Restricted ({name} {aid} works at every kit slew and load, {cn}): offers {ni} x {nj} "
                 f"(slew <= {slews[ni - 1]:g} ns, load <= {loads[nj - 1]:g} pF): **NOT met**.")
    if problems:
        L += ["", "## Not characterized", ""]
        for p in sorted(set(problems)):
            head, _, msg = p.partition(": ")
            cn, cell, what = (head.split(" ", 2) + ["", ""])[:3]
            L.append(f"- Not characterized ({cell} {what} found, {cn}): {msg[:160].replace('(', '[').replace(')', ']')}: "
                     "**NOT met**.")
    REPORT.write_text("\n".join(L) + "\n")
    return REPORT
