"""The work budget of one cell build, counted in solver work, never in clock time.

CP-SAT (one worker) reports deterministic time; z3 counts resource units. Both are charged
to one budget on one scale (a "unit" is about one CPU second here: Z3_PER_UNIT resource
units, or one CP-SAT deterministic second), so a cell's build does the same work, and
reaches the same verdict, on any machine and under any load. A solver call never gets more
than what is left; when nothing is left the caller refuses the model (EffortSpent).
"""

Z3_PER_UNIT = 5_000_000   # z3 resource units per unit (about 1 s of z3 on this machine)


class EffortSpent(RuntimeError):
    """The budget ran out before an answer: no verdict on the cell, a refusal of the model."""


class Effort:
    def __init__(self, units):
        self.total = float(units)
        self.left = float(units)

    def det(self, want):
        """CP-SAT max_deterministic_time for the next call (raises when nothing is left)."""
        if self.left <= 0:
            raise EffortSpent(f"work budget of {self.total:g} units spent")
        return min(float(want), self.left)

    def rlimit(self, want):
        """z3 rlimit for the next check (raises when nothing is left)."""
        if self.left <= 0:
            raise EffortSpent(f"work budget of {self.total:g} units spent")
        return max(1, min(int(want), int(self.left * Z3_PER_UNIT)))

    def spend_det(self, d):
        self.left -= float(d)

    def spend_z3(self, units):
        self.left -= units / Z3_PER_UNIT

    @property
    def used(self):
        return round(self.total - self.left, 2)


def unlimited():
    """For callers outside a build (tests of single solver steps, reports)."""
    return Effort(float("inf"))


def z3_used(solver):
    """Resource units a z3 solver has counted so far (cumulative over its checks)."""
    st = solver.statistics()
    for k in st.keys():
        if k == "rlimit count":
            return int(st.get_key_value(k))
    return 0
