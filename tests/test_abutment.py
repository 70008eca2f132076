"""Abutment in the pad ring (issue 8 section 4): our pad-pitch cells beside each other and beside the kit's pads and
fillers, in GDS, read in place (the kit GDS libs.ref/sg13g2_io/gds/sg13g2_io.gds is not copied).

- the array: every ring cell of ours side by side, then the same sequence mirrored, so every cell meets another of
  ours on both sides in both orientations;
- the strip: each ring cell between a kit pad and a kit filler on both sides and both orientations:
  IOPadOut4mA | cell | Filler200 | cell mirrored | IOPadIn, cells one after another;
- kit DRC (run_drc.py --no_density) on windows around every cell boundary (+-WIN um, full height; only markers
  within +-COUNT um of the boundary count, so the windows' own cut edges count for nothing), minus the markers of
  the same windows of the same strip without our cells (the kit cells' own): 0 left;
- connectivity (klayout.db LayoutToNetlist on Metal3...TopMetal2 and their vias): every supply rail band of the kit
  pad LEF, on every rail layer, Metal3 included, is one net from one end of the strip to the other, and the four
  supplies are four different nets;
- guard rings (the kit pads' Activ/Metal1 tap rings at fixed heights, cells/template.py EDGE_RINGS, read from the
  kit pad GDS): at every boundary with one of our cells, each ring's Metal1 is one net across the boundary (probes
  0.3 um either side) and each n ring's NWell is one shape across it.

Run as a script (`python tests/test_abutment.py OUTDIR`) to write the GDS and print the marker counts.
"""
from __future__ import annotations

import os
import re
import subprocess
import sys
import time
from pathlib import Path

import klayout.db as kdb
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
from conftest import CELLS, SIGNOFF_CELLS, pdk  # noqa: E402

KIT_GDS = "libs.ref/sg13g2_io/gds/sg13g2_io.gds"
PAD_L, PAD_R, FILLER = "sg13g2_IOPadOut4mA", "sg13g2_IOPadIn", "sg13g2_Filler200"
WIN = 10.0       # half width of a DRC window around a boundary
COUNT = 6.0      # markers count within this distance of the boundary
DBU = 0.001


def ring_cells():
    """Our pad-pitch cells (cells/*.py on the pad template, not TEMPLATE = "core")."""
    out = []
    for name in SIGNOFF_CELLS:
        text = (CELLS / f"{name}.py").read_text()
        if 'TEMPLATE = "core"' not in text:
            out.append(name)
    return out


class Strip:
    """A layout with the kit IO library read in place and our cells copied in (each from its own GDS, so a lane's
    slot cells never merge with a stand-alone cell of the same name)."""

    def __init__(self, gds: dict):
        self.ly = kdb.Layout()
        self.ly.read(str(pdk() / KIT_GDS))
        self.ly.dbu = DBU
        self.ours = {}
        for name, path in gds.items():
            src = kdb.Layout()
            src.read(str(path))
            tgt = self.ly.create_cell(f"our_{name}")
            tgt.copy_tree(src.cell(name))
            self.ours[name] = tgt

    def _li(self, name):
        from asdrvck import tech
        ln, dt = tech.layer(name)
        return self.ly.layer(ln, dt)

    def cell_width(self, cell: kdb.Cell) -> float:
        b = cell.dbbox_per_layer(self._li("prBoundary.boundary"))
        if b.empty():
            from asdrvck import tech
            b = kdb.DBox(0, 0, 0, 0)
            for lef in (tech.pad_lef(),):
                m = lef.macros.get(cell.name)
                if m:
                    b = kdb.DBox(0, 0, *m.size)
        return round(b.width(), 3)

    def kit(self, name) -> kdb.Cell:
        c = self.ly.cell(name)
        assert c is not None, f"{name} not in the kit IO GDS"
        return c

    def row(self, top: kdb.Cell, items, y=0.0, with_ours=True):
        """Place [(cell, mirrored)] left to right from x = 0; returns [(x, width, cell, is_ours)] and boundaries."""
        x, placed = 0.0, []
        for cell, mirrored in items:
            w = self.cell_width(cell)
            ours = cell.name.startswith("our_")
            if with_ours or not ours:
                t = kdb.DTrans(kdb.DTrans.M90, x + w, y) if mirrored else kdb.DTrans(x, y)
                top.insert(kdb.DCellInstArray(cell.cell_index(), t))
            placed.append((x, w, cell, ours))
            x += w
        return placed


def build_strips(gds: dict, out: Path, with_ours=True):
    """The array and the strip in one top cell (array at y = 0, strip at y = 400); returns (path, top name,
    placements, boundaries [(x, y, kind)])."""
    s = Strip(gds)
    top = s.ly.create_cell("abut_top")
    names = list(gds)
    arr = [(s.ours[n], False) for n in names] + [(s.ours[n], True) for n in names]
    strip = []
    for n in names:
        strip += [(s.kit(PAD_L), False), (s.ours[n], False), (s.kit(FILLER), False), (s.ours[n], True)]
    strip.append((s.kit(PAD_R), False))
    rows = [(0.0, s.row(top, arr, 0.0, with_ours)), (400.0, s.row(top, strip, 400.0, with_ours))]
    bounds = []
    for y, placed in rows:
        for (x1, w1, c1, o1), (x2, w2, c2, o2) in zip(placed, placed[1:]):
            if o1 or o2:
                bounds.append((x2, y, f"{c1.name}|{c2.name}"))
    path = out / ("abut.gds" if with_ours else "abut_kit_only.gds")
    s.ly.write(str(path))
    return s, top, rows, bounds, path


def windows(s: Strip, top: kdb.Cell, bounds, path: Path):
    """A layout of the DRC windows: each +-WIN um around a boundary, full height, stacked at y = k * 200."""
    win = s.ly.create_cell("abut_windows")
    for k, (x, y, _) in enumerate(bounds):
        box = kdb.DBox(x - WIN, y - 2.0, x + WIN, y + 182.0)
        ci = s.ly.clip(top.cell_index(), box)
        win.insert(kdb.DCellInstArray(ci, kdb.DTrans(-(x - WIN), k * 200.0 - y)))
    # flat: the kit DRC (deep mode) reports a marker in the cell it is found in, in that cell's coordinates; in a
    # flat window every marker is in window coordinates
    win.flatten(True)
    opt = kdb.SaveLayoutOptions()
    opt.add_cell(win.cell_index())
    s.ly.write(str(path), opt)
    return win.name


def kit_drc(gds: Path, top: str, run_dir: Path):
    """Markers [(rule, DBox)] of the kit DRC (--no_density) on a GDS."""
    import klayout.rdb as rdb
    from asdrvck import tech
    from asdrvck.signoff import DRC_THREADS, _env
    run_dir.mkdir(parents=True, exist_ok=True)
    # one KLayout thread per deck, as asdrvck.signoff.run_drc (threaded deep mode gave false markers and crashes:
    # reports/faults.md "Kit DRC flake"); a crashed deck is never counted as clean
    r = subprocess.run([sys.executable, str(tech.kit_path(tech.RUN_DRC)), f"--path={gds}", f"--topcell={top}",
                        f"--run_dir={run_dir}", "--no_density", f"--density_thr={DRC_THREADS}",
                        f"--mp={max(1, len(os.sched_getaffinity(0)) // 2)}"],   # deck parts in processes, 2 runs at once
                       capture_output=True, text=True, env=_env(), timeout=3600)
    log = r.stdout + r.stderr
    (run_dir / "run_drc.log").write_text(log)
    crash = re.search(r"generated an exception|Signal number|Traceback|Segmentation fault", log)
    assert not crash, f"kit DRC did not complete ({crash.group(0)!r}; {run_dir}/run_drc.log)"
    dbs = sorted(run_dir.glob("*.lyrdb"))
    assert dbs, f"kit DRC wrote no marker database ({run_dir}/run_drc.log)"
    out = []
    for f in dbs:
        db = rdb.ReportDatabase("")
        db.load(str(f))
        for item in db.each_item():
            rule = db.category_by_id(item.category_id()).name()
            box = kdb.DBox()
            for v in item.each_value():
                if v.is_box():
                    box += v.box()
                elif v.is_polygon():
                    box += v.polygon().bbox()
                elif v.is_edge_pair():
                    box += v.edge_pair().bbox()
                elif v.is_edge():
                    box += v.edge().bbox()
            out.append((rule, box))
    return out


def boundary_markers(markers, bounds):
    """{(boundary k, rule): count} of markers within COUNT um of boundary k (window k: boundary at x = WIN)."""
    out = {}
    for rule, b in markers:
        k = int((b.center().y + 100.0) // 200.0)
        if 0 <= k < len(bounds) and abs(b.left - WIN) <= COUNT and abs(b.right - WIN) <= COUNT:
            out[(k, rule)] = out.get((k, rule), 0) + 1
    return out


def attributable(gds: dict, out: Path):
    """Markers at our cell boundaries minus the kit-only strip's markers there: ({(boundary, rule): n}, bounds,
    seconds)."""
    t0 = time.time()
    s, top, _, bounds, _ = build_strips(gds, out, True)
    wpath = out / "abut_windows.gds"
    wname = windows(s, top, bounds, wpath)
    sk, topk, _, boundsk, _ = build_strips(gds, out, False)
    assert boundsk == bounds
    kpath = out / "abut_windows_kit_only.gds"
    windows(sk, topk, bounds, kpath)
    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(2) as ex:           # the two windows files are independent runs
        f_ours = ex.submit(kit_drc, wpath, wname, out / "drc")
        f_kit = ex.submit(kit_drc, kpath, wname, out / "drc_kit")
        ours = boundary_markers(f_ours.result(), bounds)
        kit = boundary_markers(f_kit.result(), bounds)
    left = {k: n - kit.get(k, 0) for k, n in ours.items() if n > kit.get(k, 0)}
    return left, bounds, time.time() - t0, ours, kit


# ------------------------------------------------------------------------------------------- connectivity

RAIL_METALS = ["Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
RAIL_VIAS = ["Via3", "Via4", "TopVia1", "TopVia2"]


def rail_nets(s: Strip, top: kdb.Cell, rows):
    """{(row y, net, layer, y1, y2): {net id: [(cell, x)]}} over probes in every placed cell of both rows, 1 um
    inside each of its edges (our cells carry Metal3 rails at their edges only; a cell may open a band inside, e.g.
    vm_slice's MIM capacitors open Metal5/TopMetal1, and join it through the other layers)."""
    import template as T
    from asdrvck import tech
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(s.ly, top, []))
    regs = {}
    for name in RAIL_METALS + RAIL_VIAS:
        ln, dt = tech.layer(name)
        regs[name] = l2n.make_layer(s.ly.layer(ln, dt), name)
        l2n.connect(regs[name])
    for lo, via, hi in zip(RAIL_METALS, RAIL_VIAS, RAIL_METALS[1:]):
        l2n.connect(regs[lo], regs[via])
        l2n.connect(regs[via], regs[hi])
    l2n.extract_netlist()
    bands = {}
    for net in T.SUPPLY_NETS.values():
        for layer, ys in T.RAILS[net].items():
            for y in ys:
                bands[(net, layer) + tuple(y)] = None
        for y in T.M3_RAILS[net]:
            bands[(net, "Metal3") + tuple(y)] = None
    found, missing = {}, []
    for y0, placed in rows:
        for x, w, cell, ours in placed:
            for key in bands:
                net, layer, y1, y2 = key
                xs = [x + min(1.0, w / 2), x + w - min(1.0, w / 2)]
                for px in xs:
                    p = kdb.DPoint(px, y0 + (y1 + y2) / 2)
                    n = l2n.probe_net(regs[layer], p)
                    if n is None:
                        missing.append((cell.name, key, px))
                    else:
                        found.setdefault((y0,) + key, {}).setdefault(n.cluster_id, []).append(
                            (cell.name, round(px, 2)))
    return found, missing


def ring_breaks(s: Strip, top: kdb.Cell, rows, probe=0.3):
    """[(row y, boundary x, boundary name, ring, what)] where a kit guard ring (template EDGE_RINGS) does not run on
    across a boundary with one of our cells: its Metal1 at y = the ring's Metal1 centre is not one net from `probe`
    um left of the boundary to `probe` um right of it (klayout.db LayoutToNetlist on Metal1), or, for an n ring, the
    NWell there is not one merged shape."""
    import template as T
    from asdrvck import tech
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(s.ly, top, []))
    m1 = l2n.make_layer(s.ly.layer(*tech.layer("Metal1")), "Metal1")
    l2n.connect(m1)
    l2n.extract_netlist()
    nwell = kdb.Region(top.begin_shapes_rec(s.ly.layer(*tech.layer("NWell")))).merged()
    out = []
    for y0, placed in rows:
        for (x1, w1, c1, o1), (x2, w2, c2, o2) in zip(placed, placed[1:]):
            if not (o1 or o2):
                continue
            name = f"{c1.name}|{c2.name}"
            for kind, (ay1, ay2), (my1, my2) in T.EDGE_RINGS:
                # 1 um above the ring's bottom (the kit fillers split the tall rings into pieces: 6-33 | 34-61)
                ym = y0 + my1 + min(1.0, (my2 - my1) / 2)
                a = l2n.probe_net(m1, kdb.DPoint(x2 - probe, ym))
                b = l2n.probe_net(m1, kdb.DPoint(x2 + probe, ym))
                if a is None or b is None or a.cluster_id != b.cluster_id:
                    out.append((y0, x2, name, (kind, my1, my2), "Metal1"))
                if kind == "n":
                    ya = y0 + ay1 + min(1.0, (ay2 - ay1) / 2)
                    pa, pb = kdb.DPoint(x2 - probe, ya), kdb.DPoint(x2 + probe, ya)
                    hit = [p for p in nwell.each() if p.inside(pa.to_itype(DBU)) and p.inside(pb.to_itype(DBU))]
                    if not hit:
                        out.append((y0, x2, name, (kind, ay1, ay2), "NWell"))
    return out


# ------------------------------------------------------------------------------------------------ tests

@pytest.fixture(scope="module")
def ring_gds(built_cells):
    return {n: built_cells[n]["gds"] for n in ring_cells()}


def test_ring_cells_are_all_pad_template_cells():
    names = ring_cells()
    assert "lvds_tx" in names and "rterm_rppd" in names and "vm_driver" in names
    assert "ls_up" not in names and "ls_dn" not in names


def test_every_supply_rail_is_one_net_across_every_boundary(ring_gds, tmp_path):
    sys.path.insert(0, str(CELLS))
    s, top, rows, bounds, _ = build_strips(ring_gds, tmp_path)
    found, missing = rail_nets(s, top, rows)
    assert not missing, f"rail band without metal: {missing[:5]}"
    for key, ids in found.items():
        assert len(ids) == 1, f"{key} splits into {len(ids)} nets along the row: " + \
            "; ".join(f"{v[:3]}" for v in ids.values())
    for row in {k[0] for k in found}:
        per_net = {}
        for (y, net, *_), ids in found.items():
            if y == row:
                per_net.setdefault(net, set()).update(ids)
        all_ids = [i for ids in per_net.values() for i in ids]
        assert all(len(v) == 1 for v in per_net.values()), {k: len(v) for k, v in per_net.items()}
        assert len(set(all_ids)) == len(all_ids) == 4, "two supplies share a net"


def test_connectivity_probe_sees_a_broken_rail(ring_gds, tmp_path):
    """The probe can fail: take out the Via3 that tie the Metal3 VSS edge rails at the array's first boundary to
    their Metal4 (both sides of it); the two abutted Metal3 stubs are then an island of their own and the band
    must split."""
    sys.path.insert(0, str(CELLS))
    import template as T
    from asdrvck import tech
    s, top, rows, bounds, _ = build_strips(ring_gds, tmp_path)
    first = rows[0][1][0]
    xb = first[0] + first[1]
    (y1, y2), = T.M3_RAILS["VSS"]
    top.flatten(False)          # keep the (now unreferenced) cells: rows still names them
    ln, dt = tech.layer("Via3")
    li = s.ly.layer(ln, dt)
    cut = kdb.Region(kdb.DBox(xb - T.EDGE_M3_DEPTH, y1, xb + T.EDGE_M3_DEPTH, T.RAILS["VSS"]["Metal4"][0][0])
                     .to_itype(DBU))
    reg = kdb.Region(top.shapes(li)) - cut
    top.shapes(li).clear()
    top.shapes(li).insert(reg)
    found, _ = rail_nets(s, top, rows)
    assert len(found[(0.0, "VSS", "Metal3", y1, y2)]) > 1


def test_guard_rings_run_on_across_every_boundary(ring_gds, tmp_path):
    sys.path.insert(0, str(CELLS))
    import template as T
    assert [k for k, _, _ in T.EDGE_RINGS].count("n") >= 1 and [k for k, _, _ in T.EDGE_RINGS].count("p") >= 1
    s, top, rows, bounds, _ = build_strips(ring_gds, tmp_path)
    breaks = ring_breaks(s, top, rows)
    assert not breaks, f"{len(breaks)} ring breaks, e.g. {breaks[:4]}"


def test_ring_probe_sees_a_missing_strip(ring_gds, tmp_path):
    """The probe can fail: cut the Metal1 of every ring 0.5 um either side of the array's first boundary (where two
    of our cells meet); every ring must then break there."""
    sys.path.insert(0, str(CELLS))
    import template as T
    from asdrvck import tech
    s, top, rows, bounds, _ = build_strips(ring_gds, tmp_path)
    first = rows[0][1][0]
    xb = first[0] + first[1]
    top.flatten(False)
    li = s.ly.layer(*tech.layer("Metal1"))
    reg = kdb.Region(top.shapes(li)) - kdb.Region(kdb.DBox(xb - 0.5, 0, xb + 0.5, 180.0).to_itype(DBU))
    top.shapes(li).clear()
    top.shapes(li).insert(reg)
    broken = {r for y, x, _, r, what in ring_breaks(s, top, rows) if y == 0.0 and abs(x - xb) < 1e-6 and what == "Metal1"}
    assert broken == {(k, m1, m2) for k, _, (m1, m2) in T.EDGE_RINGS}


@pytest.mark.slow
@pytest.mark.skipif(os.environ.get("ASDRVCK_ABUT_DRC") == "0",
                    reason="ASDRVCK_ABUT_DRC=0: kit DRC of the boundary windows skipped (228 s on 6 cores)")
def test_kit_drc_at_every_boundary_is_the_kit_cells_own(ring_gds, tmp_path):
    left, bounds, secs, ours, kit = attributable(ring_gds, tmp_path)
    detail = {f"{bounds[k][2]} @x={bounds[k][0]:g},y={bounds[k][1]:g}: {rule}": n for (k, rule), n in left.items()}
    assert not left, f"{sum(left.values())} kit DRC markers at our boundaries beyond the kit cells' own: {detail}"


if __name__ == "__main__":
    from asdrvck.build import build
    sys.path.insert(0, str(CELLS))
    out = Path(sys.argv[1])
    out.mkdir(parents=True, exist_ok=True)
    gds = {n: build(CELLS / f"{n}.py", out / "cells")["gds"] for n in ring_cells()}
    s, top, rows, bounds, _ = build_strips(gds, out)
    found, missing = rail_nets(s, top, rows)
    for k, v in found.items():
        if len(v) != 1:
            print("split:", k, [sorted(set(c for c, _ in cs))[:4] + [len(cs)] for cs in v.values()])
    print("missing:", missing[:5])
    print("ring breaks:", ring_breaks(s, top, rows)[:5])
    left, bounds, secs, ours, kit = attributable(gds, out)
    print(f"{len(bounds)} boundaries; markers with ours {sum(ours.values())}, kit only {sum(kit.values())}, "
          f"attributable {sum(left.values())}; {secs:.0f} s")
    for (k, rule), n in sorted(left.items()):
        print(f"  {bounds[k][2]} x={bounds[k][0]:g} y={bounds[k][1]:g}: {rule} {n}")
