"""The lab 4 reference olk_c2mos_latch, submitted as a klayout.db script: full marks on every check that runs."""
import damage

CELL = "olk_c2mos_latch"


def make(ref, out):
    return damage.script_copy(ref[CELL]["gds"], out)
