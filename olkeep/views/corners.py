"""The kit's three Liberty corners and its 7 x 7 table indices, read from the kit's own files.

The kit ships sg13g2_stdcell Liberty for typ/slow/fast at two supply families; ours is the
1.2 V core family (the nominal voltage of template.VDD_NOM at typ, within 10 % at slow/fast):
typ_1p20V_25C, slow_1p08V_125C, fast_1p32V_m40C. Each corner's name, voltage and temperature
come from that file's header; its MOS model corner is the kit's own naming
(typ -> mos_tt, slow -> mos_ss, fast -> mos_ff in libs.tech/ngspice/models/cornerMOSlv.lib).
"""
import re
from dataclasses import dataclass
from functools import lru_cache

from .. import kit
from ..template import VDD_NOM
from . import libparse

MOS = {"typ": "mos_tt", "slow": "mos_ss", "fast": "mos_ff"}
FAMILY_TOL = 0.10       # slow/fast supplies are -10 % / +10 % of the nominal


@dataclass(frozen=True)
class Corner:
    name: str           # typ | slow | fast (our file lib/olkeep_<name>.lib)
    kit_name: str       # the kit's corner name, e.g. typ_1p20V_25C
    mos: str            # ngspice model corner
    vdd: float
    temp: float

    @property
    def lib_name(self):
        return f"olkeep_{self.kit_name}"


def _header(path):
    head = path.read_text()[:6000]
    get = lambda k: float(re.search(rf"^\s*{k}\s*:\s*([-\d.eE+]+)\s*;", head, re.M).group(1))
    return get("nom_voltage"), get("nom_temperature")


@lru_cache(maxsize=None)
def corners():
    """(typ, slow, fast) Corner of the kit's 1.2 V family."""
    out = []
    libs = kit.stdcell_libs()
    for name, mos in MOS.items():
        cands = []
        for kname, path in libs.items():
            if kname.startswith(name + "_"):
                v, t = _header(path)
                if abs(v - VDD_NOM) <= FAMILY_TOL * VDD_NOM + 1e-9:
                    cands.append(Corner(name, kname, mos, v, t))
        if len(cands) != 1:
            raise kit.KitError(f"kit Liberty: expected one {name} corner near {VDD_NOM} V, got {cands}")
        out.append(cands[0])
    return tuple(out)


def corner(name):
    return next(c for c in corners() if c.name == name)


@lru_cache(maxsize=None)
def kit_library(name="typ"):
    return libparse.parse(kit.stdcell_libs()[corner(name).kit_name].read_text())


@lru_cache(maxsize=None)
def indices():
    """(slews ns, loads pF) of the kit's 7 x 7 delay template (input_net_transition x
    total_output_net_capacitance), from the typ Liberty."""
    for t in kit_library("typ").all("lu_table_template"):
        if (t.attr("variable_1") == "input_net_transition"
                and t.attr("variable_2") == "total_output_net_capacitance"):
            i1, i2, _ = libparse.table(t)
            if len(i1) == 7 and len(i2) == 7:
                return tuple(i1), tuple(i2)
    raise kit.KitError("kit typ Liberty: no 7 x 7 delay template")


def templates():
    """The kit's template groups we reuse by name: {name: Group} (delay, power, constraint)."""
    lib = kit_library("typ")
    return {g.name: g for g in lib.all("lu_table_template") + lib.all("power_lut_template")}
