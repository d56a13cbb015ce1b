"""LEF MACROs of the built reference cells -> lib/olkeep.lef.

Per cell, from its GDS (whatever olkeep.build drew) and its roles (roles.py):
  CLASS CORE, SITE CoreSite (the kit's SITE statement, copied from the kit LEF so OpenROAD
  can place us with the tech LEF alone), SIZE from the prBoundary, SYMMETRY X Y.
  PIN   DIRECTION/USE from the roles; PORT = the net's shapes on the pin layers (Metal1.pin,
        Metal2.pin), merged and cut into rectangles. VDD/VSS as the kit writes them: INOUT,
        USE POWER/GROUND, SHAPE ABUTMENT, NETEXPR, PORT = every Metal1 shape of the rail net
        (rail and its straps). ANTENNAGATEAREA (inputs: W x L of the gates on the net, from
        the CDL) and ANTENNADIFFAREA (outputs: diffusion the net contacts, from the layout).
  OBS   the rest of Metal1 and all of Metal2 that is not a port.
Nets come from the layout's own connectivity (GatPoly/diffusion - Cont - Metal1 - Via1 - Metal2,
labels on the text layers), so a pin's port is exactly its drawn pin geometry. Numbers are written on the
0.001 um grid in a fixed format, pins in CDL order: the file is byte-for-byte reproducible.

    python -m olkeep.views.lef [--out lib/olkeep.lef] [--check]
"""
import argparse
import re
import sys
import time
from pathlib import Path

import klayout.db as db

from .. import kit
from .. import template as T
from ..lab import load_cell
from .roles import built_cells, roles

ROOT = Path(__file__).resolve().parents[2]
LEF = ROOT / "lib" / "olkeep.lef"
PIN_LAYERS = {"Metal1": "Metal1.pin", "Metal2": "Metal2.pin"}
TEXT_LAYERS = ("Metal1.text", "Metal2.text")


def fmt(v):
    """um on the 0.001 grid, shortest exact form ('0.855', '3.78', '0')."""
    s = f"{round(v, 3):.3f}".rstrip("0").rstrip(".")
    return "0" if s in ("-0", "") else s


def kit_site():
    """The kit's SITE CoreSite statement, as its stdcell LEF writes it."""
    m = re.search(r"^SITE\s+CoreSite\b.*?^END\s+CoreSite\s*$", kit.stdcell_lef().read_text(), re.M | re.S)
    if not m:
        raise kit.KitError(f"{kit.stdcell_lef()}: no SITE CoreSite")
    return m.group(0)


# ------------------------------------------------------------------ layout connectivity
class CellGeometry:
    """A cell's nets (by label) with their Metal1/Metal2/pin/diffusion regions, in dbu."""

    def __init__(self, gds, cell):
        self.layout = ly = db.Layout()
        ly.read(str(gds))
        self.top = ly.cell(cell)
        if self.top is None:
            raise ValueError(f"{gds}: no cell {cell}")
        self.dbu = ly.dbu
        self.l2n = l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, self.top, []))
        L = lambda name: l2n.make_layer(ly.layer(*T.LAYERS[name]), name)
        self.raw = {n: L(n) for n in ("Metal1", "Metal2", "Via1", "Metal1.pin", "Metal2.pin",
                                      "Activ", "GatPoly", "Cont")}
        texts = {n: l2n.make_text_layer(ly.layer(*T.LAYERS[n]), n) for n in TEXT_LAYERS}
        diff = self.raw["Activ"] - self.raw["GatPoly"]
        l2n.register(diff, "diff")
        m1, m2, v1, cont = (self.raw[n] for n in ("Metal1", "Metal2", "Via1", "Cont"))
        poly = self.raw["GatPoly"]
        for a in (m1, m2, v1, cont, diff, poly):
            l2n.connect(a)
        l2n.connect(m1, v1)
        l2n.connect(v1, m2)
        l2n.connect(cont, m1)
        l2n.connect(cont, diff)
        l2n.connect(cont, poly)    # a net may run through poly (generator v2 routes there)
        l2n.connect(m1, texts["Metal1.text"])
        l2n.connect(m2, texts["Metal2.text"])
        l2n.extract_netlist()
        self.diff = diff
        circ = l2n.netlist().circuit_by_name(cell) or next(l2n.netlist().each_circuit_top_down())
        self.nets = {}
        for net in circ.each_net():
            if net.name:
                self.nets.setdefault(net.name, []).append(net)

    def region(self, net_name, layer):
        """Merged shapes of the named net on a layer (a pin layer: the net's metal & the pin layer)."""
        pin = layer.endswith(".pin")
        base = self.raw[layer.split(".")[0]] if pin else (self.diff if layer == "diff" else self.raw[layer])
        r = db.Region()
        for net in self.nets.get(net_name, []):
            r += self.l2n.shapes_of_net(net, base, True)
        r.merge()
        return (r & self.raw[layer]).merged() if pin else r

    def width_um(self):
        li = self.layout.find_layer(*T.LAYERS["prBoundary"])
        return db.Region(self.top.begin_shapes_rec(li)).bbox().width() * self.dbu


def rects(region, dbu):
    """A merged Manhattan region as sorted rectangles (um): horizontal trapezoid slices."""
    out = []
    for p in region.merged().each():
        for t in p.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            b = t.bbox()
            if t.num_points() != 4 or t.area() != b.area():
                raise ValueError(f"non-Manhattan shape {t}")
            out.append(tuple(round(v * dbu, 3) for v in (b.left, b.bottom, b.right, b.top)))
    return sorted(out, key=lambda r: (r[1], r[0], r[3], r[2]))


# ------------------------------------------------------------------ one MACRO
def ports(geo, ro):
    """{pin: {lef layer: Region}}: the pin geometry the LEF must carry."""
    out = {}
    for pin in ro.pins:
        if pin in ro.supplies:
            out[pin] = {"Metal1": geo.region(pin, "Metal1")}
        else:
            out[pin] = {lay: geo.region(pin, pl) for lay, pl in PIN_LAYERS.items()}
        out[pin] = {k: v for k, v in out[pin].items() if not v.is_empty()}
        if not out[pin]:
            raise ValueError(f"{ro.cell}: pin {pin} has no shape on a pin layer (label missing?)")
    return out


def _gate_area(cell, pin):
    return sum(d.w * d.l for d in cell.devices if d.g == pin)


def macro(lab, name, gds):
    """LEF text of one MACRO."""
    ro = roles(lab, name)
    cell = load_cell(lab, name)
    geo = CellGeometry(gds, name)
    w = geo.width_um()
    L = [f"MACRO {name}", "  CLASS CORE ;", "  ORIGIN 0 0 ;", f"  FOREIGN {name} 0 0 ;",
         f"  SIZE {fmt(w)} BY {fmt(T.HEIGHT)} ;", "  SYMMETRY X Y ;", "  SITE CoreSite ;"]
    pp = ports(geo, ro)
    for pin in ro.pins:
        L += [f"  PIN {pin}", f"    DIRECTION {ro.direction(pin)} ;", f"    USE {ro.use(pin)} ;"]
        if pin in ro.supplies:
            L += ["    SHAPE ABUTMENT ;", f'    NETEXPR "{pin} {pin}!" ;']
        elif pin in ro.outputs:
            da = geo.region(pin, "diff").area() * geo.dbu ** 2
            if da > 0:
                L.append(f"    ANTENNADIFFAREA {da:.4f} LAYER Metal1 ;")
        else:
            ga = _gate_area(cell, pin)
            if ga > 0:
                L += ["    ANTENNAMODEL OXIDE1 ;", f"      ANTENNAGATEAREA {ga:.4f} LAYER Metal1 ;"]
        L.append("    PORT")
        for lay, reg in pp[pin].items():
            L.append(f"      LAYER {lay} ;")
            L += [f"        RECT {' '.join(fmt(v) for v in r)} ;" for r in rects(reg, geo.dbu)]
        L += ["    END", f"  END {pin}"]
    obs = []
    for lay in ("Metal1", "Metal2"):
        used = db.Region()
        for regs in pp.values():
            used += regs.get(lay, db.Region())
        rest = (geo.raw[lay] - used).merged()
        if not rest.is_empty():
            obs.append(f"    LAYER {lay} ;")
            obs += [f"      RECT {' '.join(fmt(v) for v in r)} ;" for r in rects(rest, geo.dbu)]
    if obs:
        L += ["  OBS"] + obs + ["  END"]
    L.append(f"END {name}")
    return "\n".join(L) + "\n"


def write_lef(cells, path=LEF):
    """cells: [(lab, name, gds)]. Writes the library LEF; returns its path."""
    head = ["# Olkeep reference cells: generated by olkeep.views.lef from the built GDS; do not edit.",
            "VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "", kit_site(), ""]
    body = [macro(lab, name, gds) for lab, name, gds in cells]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(head) + "\n".join(body) + "\nEND LIBRARY\n")
    return path


# ------------------------------------------------------------------ reading a LEF back
_MACRO = re.compile(r"^MACRO\s+(\S+)(.*?)^END\s+\1\s*$", re.M | re.S)
_PIN = re.compile(r"^\s*PIN\s+(\S+)(.*?)^\s*END\s+\1\s*$", re.M | re.S)


def read_ports(text):
    """{macro: {pin: {layer: [rect um]}}} from LEF text (RECTs of PORT blocks)."""
    out = {}
    for m in _MACRO.finditer(text):
        pins = {}
        for p in _PIN.finditer(m.group(2)):
            layer, got = None, {}
            for line in p.group(2).splitlines():
                tok = line.replace(";", " ").split()
                if tok[:1] == ["LAYER"]:
                    layer = tok[1]
                elif tok[:1] == ["RECT"]:
                    got.setdefault(layer, []).append(tuple(float(v) for v in tok[1:5]))
            pins[p.group(1)] = got
        out[m.group(1)] = pins
    return out


def _region(rs, dbu):
    r = db.Region()
    for x1, y1, x2, y2 in rs:
        r.insert(db.Box(round(x1 / dbu), round(y1 / dbu), round(x2 / dbu), round(y2 / dbu)))
    return r.merged()


def check_ports(text, cells):
    """[problem] where a LEF pin's PORT differs from the GDS pin geometry (XOR not empty)."""
    got = read_ports(text)
    bad = []
    for lab, name, gds in cells:
        if name not in got:
            bad.append(f"{name}: no MACRO")
            continue
        geo = CellGeometry(gds, name)
        for pin, layers in ports(geo, roles(lab, name)).items():
            lef = got[name].get(pin)
            if lef is None:
                bad.append(f"{name}.{pin}: no PIN")
                continue
            for lay in sorted(set(layers) | set(lef)):
                want = layers.get(lay, db.Region())
                diff = want ^ _region(lef.get(lay, []), geo.dbu)
                if not diff.is_empty():
                    bad.append(f"{name}.{pin} on {lay}: LEF port differs from the GDS pin shape "
                               f"({diff.area() * geo.dbu ** 2:.4f} um2 XOR at {diff.bbox().to_dtype(geo.dbu)})")
    return bad


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--out", default=str(LEF))
    ap.add_argument("--check", action="store_true", help="compare with the committed file instead of writing")
    ap.add_argument("-j", "--jobs", type=int, default=None)
    a = ap.parse_args(argv)
    t = time.time()
    cells = built_cells(jobs=a.jobs)
    if a.check:
        tmp = ROOT / "build" / "views" / "olkeep.lef"
        write_lef(cells, tmp)
        same = tmp.read_bytes() == Path(a.out).read_bytes()
        print(f"{a.out}: {'equals' if same else 'DIFFERS from'} the regenerated LEF ({len(cells)} cells)")
        return 0 if same else 1
    p = write_lef(cells, a.out)
    print(f"[stage] LEF {p}: {len(cells)} macros, {time.time() - t:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
