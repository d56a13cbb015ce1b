"""The verilog_match row: the submitted cell, extracted with klayout-pex, against our Verilog
model of its lab cell (lib/olkeep.v) on one stimulus at the typical corner
(olkeep.views.vcheck: every input vector / a data sequence over many clocks, sampled at the
end of every clock phase). Pass: every sample equal. The edge times against the reference's
Liberty are reported, not scored (the delay row scores speed).
"""
from ..views import libparse
from ..views.liberty import lib_path
from ..views.verilog import VERILOG
from .sheet import _not_run, _row

CORNER = "typ"


def models():
    """Cells with a Verilog model and a typ Liberty (the references that build)."""
    if not VERILOG.exists() or not lib_path(CORNER).exists():
        return set()
    return {c.name for c in libparse.parse(lib_path(CORNER).read_text()).all("cell")}


def verilog_row(lab, c, tag):
    """Row for graded cell c (intake cell: name, drc_gds, drc_name); tag: its extraction tag."""
    from .. import pex
    from ..views import vcheck
    from ..views.targets import lab_target_from_pex
    if c.name not in models():
        return _not_run("verilog_match", f"no Verilog model of {c.name} (its reference does not build)")
    try:
        px = pex.extract_lab_cell(lab, c.name, gds=str(c.drc_gds), tag=tag, layout_cell=c.drc_name)
        t = lab_target_from_pex(lab, c.name, px)
        r = vcheck.run(lab, c.name, CORNER, target=t, work=pex.PEX_DIR / tag / "vcheck")
    except Exception as e:
        msg = str(e).strip().splitlines()[-1][:200] if str(e).strip() else type(e).__name__
        return _row("verilog_match", False, None, "equal", "", f"the extracted cell could not be simulated: {msg}")
    bad = [p for p in r.problems if p.startswith("sample")]
    timing = [p for p in r.problems if not p.startswith("sample")]
    detail = (f"{r.samples} samples equal to lib/olkeep.v at {CORNER}" if not bad
              else f"{len(bad)} of {r.samples} samples differ: " + "; ".join(bad[:3]))
    if timing:
        detail += f" | outside the reference Liberty's window (reported): {'; '.join(timing[:2])}"
    return _row("verilog_match", not bad, f"{r.samples - len(bad)}/{r.samples}", "equal", "samples", detail)
