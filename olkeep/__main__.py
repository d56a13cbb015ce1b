"""`python -m olkeep`: the course commands.

    python -m olkeep grade <lab> <submission>... [--out DIR] [-j N] [--script-timeout S] [--corners full|ci]
    python -m olkeep all [-j N]     build and grade every lab's reference cells -> reports/grades.md

Exit code 0 when the grading ran, whatever the score; 2 when the grader itself could not run.
"""
import argparse
import sys
import time
import traceback
from pathlib import Path

from .grade import ROOT, GradeError, grade
from .grade.sandbox import SCRIPT_TIMEOUT_S


def _cmd_grade(a):
    res = grade(a.lab, a.submissions, a.out, jobs=a.jobs, script_timeout=a.script_timeout,
                corners=a.corners)
    for sub, out, sheets in res:
        for s in sheets:
            j = s.as_json()
            bad = s.failed()
            print(f"{Path(sub).name}: {s.cell or '(no cell)'} {j['total']}/{j['max_total']}"
                  f"{'  FAIL: ' + ', '.join(bad) if bad else ''}  -> {out}/score.md")
    return 0


def _alone_differs(res, lab, jobs):
    """{cell: "ours vs kit"} where a drc_alone row is not the kit's verdict on the cell by itself."""
    from concurrent.futures import ThreadPoolExecutor
    from .grade import drc_alone_vs_kit
    work = [(s, out) for _, out, sheets in res for s in sheets if s.cell]
    with ThreadPoolExecutor(max(1, jobs)) as ex:
        got = list(ex.map(lambda w: drc_alone_vs_kit(w[0], w[1], ROOT / "build" / "kit_alone" / lab / w[0].cell), work))
    return {s.cell: f"{o} vs {k}" for (s, _), (o, k) in zip(work, got) if o != k}


def _cmd_all(a):
    from .build import build_lab
    from .lab import all_labs, load_lab
    lines = ["# Reference grades", "",
             "Each lab's reference cells, built from source and graded as submissions "
             "(`make` / `python -m olkeep all`, every corner: setup at mos_ff -40 C and the 150 C run "
             "included). `make` exits non-zero when a reference fails any check.", "",
             "| lab | cell | score | failed | not run |", "|---|---|---|---|---|"]
    bad = 0
    for lab in all_labs():
        t = time.time()
        refs = build_lab(lab, a.jobs)
        subs = [r["gds"] for r in refs.values() if "error" not in r]
        for name, r in refs.items():
            if "error" in r:
                bad += 1
                lines.append(f"| {lab} | {name} | not built | {r['error'][:80].replace('|', '/')} | |")
        if subs:
            res = grade(lab, subs, ROOT / "build" / "grades" / lab, jobs=a.jobs, refs=refs)
            differ = _alone_differs(res, lab, a.jobs)
            for _, _, sheets in res:
                for s in sheets:
                    j = s.as_json()
                    nr = [r.name for r in s.rows if r.pass_ is None]
                    failed = s.failed() + ([f"drc_alone differs from the kit on the cell alone "
                                            f"({differ[s.cell]})"] if s.cell in differ else [])
                    bad += bool(failed)
                    lines.append(f"| {lab} | {s.cell} | {j['total']} / {j['max_total']} | "
                                 f"{', '.join(failed) or '-'} | {', '.join(nr) or '-'} |")
        print(f"[stage] grade {lab}: {len(subs)} cells, {time.time() - t:.1f}s wall")
    out = ROOT / "reports" / "grades.md"
    out.write_text("\n".join(lines) + "\n")
    print(f"wrote {out}")
    return 1 if bad else 0


def main(argv=None):
    ap = argparse.ArgumentParser(prog="olkeep", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    sp = ap.add_subparsers(dest="cmd", required=True)
    g = sp.add_parser("grade", help="grade submissions (GDS or klayout.db script)")
    g.add_argument("lab")
    g.add_argument("submissions", nargs="+")
    g.add_argument("--out", default="grade_out")
    g.add_argument("-j", "--jobs", type=int, default=2)
    g.add_argument("--script-timeout", type=float, default=SCRIPT_TIMEOUT_S)
    g.add_argument("--corners", choices=("full", "ci"), default="full",
                   help="full: every extracted row; ci: typical 27 C and slow 125 C only")
    al = sp.add_parser("all", help="build and grade every lab's reference cells")
    al.add_argument("-j", "--jobs", type=int, default=2)
    a = ap.parse_args(argv)
    try:
        return _cmd_grade(a) if a.cmd == "grade" else _cmd_all(a)
    except GradeError as e:
        print(f"olkeep: {e}", file=sys.stderr)
        return 2
    except Exception:
        traceback.print_exc()
        print("olkeep: the grader itself failed (above); no score was given", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
