"""Damage: an inner node cut (issue 9 section 2) -> kit LVS against the schematic: mismatch; and `asdrvck sym`
reports it (wiring_asymmetry at the cut) on cells that declare SYMMETRY.

Rule (site): the cell's own wires (top-cell boxes on Metal1..Metal3, at least 2 um long) of nets that carry no
pin label; a 0.5 um gap across the middle of the wire (clear of subcell metal, and on one side of the centre
line) that splits the net into two parts both reaching device terminals (damage_common.Graph). The first such
wire by layer, then lowest, then leftmost.
`python tests/cases/damage_cut.py CELL [BUILD_DIR [OUT_DIR]]` writes the damaged GDS.
"""
from __future__ import annotations

import sys
from pathlib import Path

import klayout.db as kdb

sys.path.insert(0, str(Path(__file__).parent))
import damage_common as dc  # noqa: E402

NAME = "node_cut"
CHECK = "kit LVS against the schematic CDL: mismatch; asdrvck sym: wiring_asymmetry at the cut (symmetric cells)"
GAP = 0.5       # um
MIN_LEN = 2.0   # um
MAX_TRIES = 60


def _gap(b: kdb.Box) -> kdb.Box:
    g = int(GAP / dc.DBU / 2)
    c = b.center()
    if b.width() >= b.height():
        return kdb.Box(c.x - g, b.bottom, c.x + g, b.top)
    return kdb.Box(b.left, c.y - g, b.right, c.y + g)


def _cut_region(ly, top, layer, gap):
    return dc.region(ly, top, layer) - kdb.Region(gap)


def site(clean, cell):
    ly, top = dc.open_cell(clean, cell)
    g0 = dc.Graph(ly, top)
    width = dc.boundary(ly, top).width() * dc.DBU
    cands = []
    for layer in ("Metal1", "Metal2", "Metal3"):
        i = dc.li(ly, layer)
        sub = kdb.Region()
        for inst in top.each_inst():
            sub += kdb.Region(ly.cell(inst.cell_index).begin_shapes_rec(i)).transformed(inst.cplx_trans)
        for b in dc.own_boxes(ly, top, layer):
            if max(b.width(), b.height()) * dc.DBU < MIN_LEN:
                continue
            gap = _gap(b)
            if not (sub & kdb.Region(gap)).is_empty() or not dc.side_of_axis(width, gap):
                continue
            n0 = g0.node_at(layer, b.center())
            if n0 is None:
                continue
            cands.append((dc.METALS.index(layer), b.bottom, b.left, layer, b, gap, n0))
    cands.sort(key=lambda c: c[:3])
    seen_nodes = set()
    tries = 0
    for _, _, _, layer, b, gap, n0 in cands:
        comp = frozenset(g0.component(n0))
        if g0.names(comp) or g0.devices(comp) < 2:
            continue
        if (comp, layer) in seen_nodes and tries > MAX_TRIES:
            continue
        tries += 1
        if tries > 3 * MAX_TRIES:
            break
        seen_nodes.add((comp, layer))
        g1 = dc.Graph(ly, top, override={layer: _cut_region(ly, top, layer, gap)})
        if b.width() >= b.height():
            pa, pb = kdb.Point(gap.left - 50, b.center().y), kdb.Point(gap.right + 50, b.center().y)
        else:
            pa, pb = kdb.Point(b.center().x, gap.bottom - 50), kdb.Point(b.center().x, gap.top + 50)
        a, c = g1.node_at(layer, pa), g1.node_at(layer, pb)
        if a is None or c is None:
            continue
        ca = g1.component(a)
        if c in ca:
            continue
        if g1.devices(ca) and g1.devices(g1.component(c)):
            gd = gap.to_dtype(dc.DBU)
            return {"layer": layer, "gap": gap, "box": gd, "wire": b.to_dtype(dc.DBU),
                    "what": f"{layer} wire {b.to_dtype(dc.DBU)} of an internal net cut by a {GAP} um gap {gd}"}
    return None


def derive(clean, cell, out, s):
    ly, top = dc.open_cell(clean, cell)
    i = dc.li(ly, s["layer"])
    mine = kdb.Region(top.shapes(i))
    top.shapes(i).clear()
    top.shapes(i).insert(mine - kdb.Region(s["gap"]))
    return dc.write(ly, Path(out) / f"{cell}_{NAME}.gds")


if __name__ == "__main__":
    dc.cli_main(sys.modules[__name__])
