"""Shared by the grader tests: build the reference cells a lab's cases use, and turn each
case folder (case.py + expect.json) into a submission."""
import importlib.util
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from olkeep import build
from olkeep.lab import load_lab

ROOT = Path(__file__).resolve().parents[1]


def case_names(cases):
    return sorted(p.parent.name for p in Path(cases).glob("*/expect.json"))


def reference_cells(lab, cells):
    """Build (cached) only the reference cells the cases use, in parallel."""
    lb = load_lab(lab)
    todo = [(c.name, str(c.cdl), str(c.sizing)) for c in lb.cells if c.name in cells]
    assert len(todo) == len(set(cells)), f"{lab} has no cell among {sorted(cells)}"
    with ProcessPoolExecutor(max_workers=2) as ex:
        refs = {r["cell"]: r for r in ex.map(build._one, todo)}
    bad = {n: r["error"] for n, r in refs.items() if "error" in r}
    assert not bad, f"reference cells did not build: {bad}"
    return refs


def load_case(cases, name):
    cases = Path(cases)
    # damage.py (shared klayout.db helpers) sits in tests/cases/
    sys.path[:0] = [str(cases), str(cases.parent)]
    try:
        spec = importlib.util.spec_from_file_location(f"case_{cases.name}_{name}", cases / name / "case.py")
        mod = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(mod)
        return mod
    finally:
        sys.path.remove(str(cases))
        sys.path.remove(str(cases.parent))


def make_cases(cases, names, refs, out):
    subs = {}
    for name in names:
        d = Path(out) / "inputs" / name
        d.mkdir(parents=True, exist_ok=True)
        subs[name] = load_case(cases, name).make(refs, d)
    return subs

