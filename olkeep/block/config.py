"""ORFS design config (config.mk) and constraints (SDC) for the block.

Synthesis is skipped (SYNTH_NETLIST_FILES): the netlist is already structural. Lab cells come
in through the ADDITIONAL_* variables that the ihp-sg13g2 platform reads (ADDITIONAL_LIBS is
not read by that platform: the per-corner ADDITIONAL_{TYP,SLOW,FAST}_LIBS are), and are kept
from the resizer's choices with DONT_USE_CELLS (hand-placed instances stay).
"""
from dataclasses import dataclass, field
from pathlib import Path

from .design import TOP

CLOCK_PERIOD_NS = 10.0
IO_DELAY_NS = 1.0
# a 60 um core: the platform's PDN rings and TopMetal straps need about that much (smaller
# cores fail at PDN-0185); inset 20 um from the die for the rings
DIE_AREA = "0 0 100 100"
CORE_AREA = "20 20 80 80"
PLACE_DENSITY = 0.60
NUM_CORES = 3


@dataclass
class Views:
    """The lab cells' views for the flow (empty for the control design)."""
    lef: Path | None = None
    libs: dict = field(default_factory=dict)     # corner (typ/slow/fast) -> Liberty
    gds: list = field(default_factory=list)
    cells: list = field(default_factory=list)


def sdc():
    return (f"create_clock -name clk -period {CLOCK_PERIOD_NS} [get_ports clk]\n"
            f"set_input_delay {IO_DELAY_NS} -clock clk [delete_from_list [all_inputs] [get_ports clk]]\n"
            f"set_output_delay {IO_DELAY_NS} -clock clk [all_outputs]\n")


def config_mk(netlist, sdc_file, views):
    lines = [f"export DESIGN_NAME = {TOP}", f"export DESIGN_NICKNAME = {TOP}",
             "export PLATFORM = ihp-sg13g2",
             f"export VERILOG_FILES = {netlist}", f"export SYNTH_NETLIST_FILES = {netlist}",
             f"export SDC_FILE = {sdc_file}",
             f"export DIE_AREA = {DIE_AREA}", f"export CORE_AREA = {CORE_AREA}",
             f"export PLACE_DENSITY = {PLACE_DENSITY}"]
    if views.cells:
        lines += [f"export ADDITIONAL_LEFS = {views.lef}",
                  f"export ADDITIONAL_GDS = {' '.join(map(str, views.gds))}"]
        if views.libs:       # none for the reach probe: LEF and GDS only
            lines += [f"export ADDITIONAL_{c.upper()}_LIBS = {p}" for c, p in sorted(views.libs.items())]
            lines.append(f"export DONT_USE_CELLS += {' '.join(views.cells)}")
    return "\n".join(lines) + "\n"


def write(out_dir, netlist, views):
    """Write constraint.sdc and config.mk into out_dir; returns the config.mk path."""
    out_dir = Path(out_dir).resolve()
    out_dir.mkdir(parents=True, exist_ok=True)
    s = out_dir / "constraint.sdc"
    s.write_text(sdc())
    c = out_dir / "config.mk"
    c.write_text(config_mk(Path(netlist).resolve(), s, views))
    return c
