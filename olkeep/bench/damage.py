"""Damaged copies of reference layouts for the grader's negative tests (klayout.db only).

disconnect_drain(gds, cell, lvsdb, device, net, out): cut the diffusion joining a device's
terminal on `net` to its gate, so that terminal is no longer connected to `net`. The device
and net are found through an LVS cross-reference (kpex's lvsdb of the reference cell): the
schematic device name (e.g. PK, the keeper) gives the layout device, the schematic net name
(dyn) gives the layout net, and the terminal's own geometry gives the Activ to remove: the
strip of that source/drain region within CUT of the gate. No coordinates are hard-coded.
"""
from pathlib import Path

import klayout.db as db

from ..template import LAYERS

CUT = 0.08   # um of diffusion removed next to the gate


def _pairs(lvs):
    x = lvs.xref()
    for cp in x.each_circuit_pair():
        return x, cp
    raise ValueError("empty LVS cross-reference")


def disconnect_drain(gds, cell, lvsdb, device, net, out):
    lvs = db.LayoutVsSchematic()
    lvs.read(str(lvsdb))
    x, cp = _pairs(lvs)
    ldev = next((dp.first() for dp in x.each_device_pair(cp)
                 if dp.second() is not None and dp.first() is not None
                 and dp.second().expanded_name().upper() == device.upper()), None)
    lnet = next((np_.first() for np_ in x.each_net_pair(cp)
                 if np_.second() is not None and np_.first() is not None
                 and np_.second().name.upper() == net.upper()), None)
    if ldev is None or lnet is None:
        raise ValueError(f"{device} / {net} not found in {lvsdb}")

    def region(tid):
        n = ldev.net_for_terminal(tid)
        ref = next(r for r in n.each_terminal()
                   if r.device().id() == ldev.id() and r.terminal_id() == tid)
        reg = db.Region()
        for _, r in lvs.shapes_of_terminal(ref).items():
            reg += r
        return reg, n

    cls = ldev.device_class()
    tids = {t.name: t.id() for t in cls.terminal_definitions()}
    gate, _ = region(tids["G"])
    sd = [region(tids[t]) for t in ("S", "D")]
    on_net = [r for r, n in sd if n.cluster_id == lnet.cluster_id]
    if not on_net:
        raise ValueError(f"{device} has no source/drain on {net}")
    dbu = lvs.internal_layout().dbu
    cut = on_net[0] & gate.sized(int(round(CUT / dbu)))
    if cut.is_empty():
        raise ValueError("nothing to cut")
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    if abs(ly.dbu - dbu) > 1e-12:
        cut = cut.transformed(db.ICplxTrans(dbu / ly.dbu))
    li = ly.layer(*LAYERS["Activ"])
    flat = db.Region(top.begin_shapes_rec(li))
    top.flatten(True) if not flat.is_empty() else None
    li = ly.layer(*LAYERS["Activ"])
    act = db.Region(top.shapes(li))
    top.shapes(li).clear()
    top.shapes(li).insert(act - cut)
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))
    return out, cut.area() * dbu * dbu
