"""The grader's hook for the checks that need an extracted netlist.

Rows: delay, clock_energy, hold_ss_125, setup_ff_m40, run_150c.

The extraction benches live in olkeep.bench.extracted (klayout-pex via olkeep.pex). The
grader asks that module for ONE function, batched so a lab's cells share sessions:

    grade_batch(lab, [(lab_cell, gds, cell, tag, checks)], corners, jobs) -> {tag: {check: dict}}

(grade_measures(lab, lab_cell, gds, cell, tag) is the same for one cell) with, per check name above, a dict {"value", "unit", "pass" (bool, the bench's own verdict
against the lab's stated limit, e.g. the hold period of lab.yaml), "detail"}; a check the
bench cannot run is {"error": reason}. The grader puts the reference cells in the same batch
(tag "ref_<cell>"), so the reference column and the comparisons come from the same code.
corners: "full" (every row) or "ci" (typical 27 C and slow 125 C only: setup_ff_m40 and
run_150c say "not run: corner outside CI, run by make all").

Domino cells (labs 1-3) use the domino bench of that module; latches and flip-flops (labs
4-6, kind ff/latch in lab.yaml) use olkeep.bench.flop_grade (clock-to-Q, energy per clock,
function at ss/125 C with the hold time, setup at ff/-40 C). If the bench cannot be imported
every row says "not run: <reason>" with pass=None: nothing is guessed. Which rows need a matching LVS: delay, clock_energy, setup_ff_m40 and run_150c
compare against the reference, so they run only after LVS matched. hold_ss_125 needs only
the cell's pins (the bench drives CLK and the inputs and watches the output), so it runs on
any cell that extracts and carries all its pin labels: that is how a disconnected keeper
drain, which LVS also flags, is still shown failing the hold test the course requires.
"""
import importlib

CHECKS = ("delay", "clock_energy", "hold_ss_125", "setup_ff_m40", "run_150c")
NEEDS_LVS = {"delay", "clock_energy", "setup_ff_m40", "run_150c"}
BENCH_MODULE = "olkeep.bench.extracted"
BENCH_FUNCTION = "grade_batch"
PENDING = "not run: extraction bench not available"
CORNER_MODES = ("full", "ci")


def provider():
    """(function, None) or (None, reason) -- the hook the extraction benches plug into."""
    try:
        mod = importlib.import_module(BENCH_MODULE)
    except ModuleNotFoundError as e:
        if e.name and BENCH_MODULE.startswith(e.name):
            return None, f"{PENDING} ({BENCH_MODULE} has not landed)"
        return None, f"{PENDING} ({BENCH_MODULE} failed to import: {e})"
    except Exception as e:   # a broken bench module is the grader's problem, reported per row
        return None, f"{PENDING} ({BENCH_MODULE} failed to import: {type(e).__name__}: {e})"
    fn = getattr(mod, BENCH_FUNCTION, None)
    if fn is None:
        return None, f"{PENDING} ({BENCH_MODULE}.{BENCH_FUNCTION} not defined yet)"
    return fn, None


def measure_all(lab, entries, corners="full", jobs=2):
    """{tag: {check: dict}} for entries (lab_cell, gds, cell, tag, checks); every check of
    every entry gets a dict, {"error": reason} when it could not run."""
    fn, why = provider()
    if fn is None:
        return {e[3]: {c: {"error": why} for c in CHECKS} for e in entries}
    try:
        res = fn(lab, entries, corners=corners, jobs=jobs) or {}
    except Exception as e:
        msg = str(e).splitlines()[0][:200] if str(e) else ""
        return {e_[3]: {c: {"error": f"not run: extraction failed ({type(e).__name__}: {msg})"}
                        for c in CHECKS} for e_ in entries}
    return {e[3]: {c: res.get(e[3], {}).get(c, {"error": f"not run: the bench returned no {c}"})
                   for c in CHECKS} for e in entries}
