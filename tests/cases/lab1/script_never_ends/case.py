"""A submission script (committed beside this file) run by the grader's sandbox."""
from pathlib import Path


def make(ref, out):
    return Path(__file__).parent / "submission.py"
