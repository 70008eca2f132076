"""Shared helpers of the CI damage suite (issue 9 section 2; tests/test_damage.py, tests/cases/damage_*.py).

Each damage script derives a damaged copy of a CLEAN BUILT cell (`asdrvck build cells/<cell>.py`) with klayout.db
(or by editing the LEF text the build wrote) and finds its damage site in the cell by a rule, so the same script
runs on every cell the rule admits; it defines

    NAME, CHECK             short name and the named check that must catch it
    site(clean, cell)       the damage site of the cell by the script's rule, or None when the cell has none
    derive(clean, cell, out, site)   writes the damaged copy into folder `out`; returns its path

Connectivity here is flat and geometric: merged metal polygons (Metal1..TopMetal2) are nodes, each via cut joins
the polygon below and above it. A Cont on GatPoly, or on an Activ polygon that a GatPoly crosses (a MOS), is a
device terminal and marks the Metal1 polygon it lands on; a tap's Cont (Activ without gate) does not.
"""
from __future__ import annotations

import sys
from collections import defaultdict, deque
from pathlib import Path

import klayout.db as kdb

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from asdrvck import tech  # noqa: E402
from asdrvck.build import METAL_STACK, METALS  # noqa: E402

DBU = 0.001
GRID = 5000  # dbu bucket size of the point index


def read(gds):
    ly = kdb.Layout()
    ly.read(str(gds))
    return ly


def li(ly, name):
    return ly.layer(*tech.layer(name))


def region(ly, cell, name):
    return kdb.Region(cell.begin_shapes_rec(li(ly, name))).merged()


def write(ly, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(path))
    return path


def open_cell(clean, cell):
    """(layout, top cell) of the clean built cell's GDS. A pad cell's core (`<cell>_core`, placed once by the pad
    cell around it: lvds_tx, lvds_rx) is flattened one level into the top, so its own wires count as the cell's
    (its device subcells stay instances), as before the pad cells wrapped them."""
    ly = read(clean["gds"])
    top = ly.cell(cell)
    for inst in list(top.each_inst()):
        if inst.cell.name == f"{cell}_core":
            inst.flatten(1)
    return ly, top


def own_boxes(ly, top, name):
    """The cell's own (top-cell) boxes on layer `name`, lowest first, then leftmost: the order in which the
    damage rules try their sites."""
    return sorted((sh.box for sh in top.shapes(li(ly, name)).each() if sh.is_box()), key=lambda b: (b.bottom, b.left))


def cli_main(mod):
    """`python tests/cases/damage_X.py CELL [BUILD_DIR [OUT_DIR]]`: the site of the built cell and its damaged copy."""
    cell = sys.argv[1]
    b = Path(sys.argv[2] if len(sys.argv) > 2 else "build")
    clean = {e: b / f"{cell}.{e}" for e in ("gds", "lef")}
    s = mod.site(clean, cell)
    print(s["what"] if s else "no site",
          mod.derive(clean, cell, sys.argv[3] if len(sys.argv) > 3 else b / "damage", s) if s else "")


class _Index:
    """Which merged polygon of a layer contains a point."""

    def __init__(self, polys):
        self.polys = polys
        self.b = defaultdict(list)
        for i, p in enumerate(polys):
            bb = p.bbox()
            for gx in range(bb.left // GRID, bb.right // GRID + 1):
                for gy in range(bb.bottom // GRID, bb.top // GRID + 1):
                    self.b[(gx, gy)].append(i)

    def find(self, pt: kdb.Point):
        for i in self.b.get((pt.x // GRID, pt.y // GRID), ()):
            if self.polys[i].inside(pt):
                return i
        return None


class Graph:
    """Metal polygons and the cuts between them; `override` replaces a metal layer's region (a cut wire)."""

    def __init__(self, ly, top, override=None):
        override = override or {}
        self.ly, self.top = ly, top
        self.polys = {m: list((override.get(m) or region(ly, top, m)).each()) for m in METALS}
        self.index = {m: _Index(p) for m, p in self.polys.items()}
        self.adj = defaultdict(lambda: defaultdict(list))   # node -> node -> [(cut layer, Box, top-level?)]
        for lo, cut, hi in zip(METAL_STACK[0::2], METAL_STACK[1::2], METAL_STACK[2::2]):
            it = top.begin_shapes_rec(li(ly, cut))
            while not it.at_end():
                b = it.shape().bbox().transformed(it.trans())
                c = b.center()
                a, h = self.index[lo].find(c), self.index[hi].find(c)
                if a is not None and h is not None:
                    u, v = (lo, a), (hi, h)
                    rec = (cut, b, it.cell_index() == top.cell_index())
                    self.adj[u][v].append(rec)
                    self.adj[v][u].append(rec)
                it.next()
        # device terminals on Metal1
        gate = region(ly, top, "GatPoly")
        cont = region(ly, top, "Cont")
        devcont = cont.interacting(gate) + cont.interacting(region(ly, top, "Activ").interacting(gate))
        self.dev = defaultdict(int)
        for p in devcont.each():
            i = self.index["Metal1"].find(p.bbox().center())
            if i is not None:
                self.dev[("Metal1", i)] += 1
        # labels of the top cell
        self.labels = defaultdict(set)
        for m in METALS:
            for s in top.shapes(li(ly, f"{m}.text")).each():
                if s.is_text():
                    i = self.index[m].find(kdb.Point(s.text.x, s.text.y))
                    if i is not None:
                        self.labels[(m, i)].add(s.text.string)

    def component(self, start, skip=None):
        """Nodes reachable from `start`; `skip` = (u, v) edge left out."""
        seen = {start}
        q = deque([start])
        while q:
            u = q.popleft()
            for v in self.adj[u]:
                if v in seen or (skip and {u, v} == set(skip)):
                    continue
                seen.add(v)
                q.append(v)
        return seen

    def devices(self, nodes):
        return sum(self.dev.get(n, 0) for n in nodes)

    def names(self, nodes):
        out = set()
        for n in nodes:
            out |= self.labels.get(n, set())
        return out

    def node_at(self, layer, pt: kdb.Point):
        i = self.index[layer].find(pt)
        return None if i is None else (layer, i)


def side_of_axis(cell_width_um: float, box: kdb.Box) -> bool:
    """True when the box lies wholly on one side of the vertical centre line of the cell."""
    x = cell_width_um / 2 / DBU
    return box.right < x or box.left > x


def boundary(ly, top) -> kdb.Box:
    r = kdb.Region(top.begin_shapes_rec(li(ly, "prBoundary.boundary")))
    return r.bbox() if not r.is_empty() else top.bbox()
