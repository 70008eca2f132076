"""Views agree (issue 7 section 4): the committed LEF is what the flow writes, the LEF pins sit on their metal in the
GDS, and every view of a cell names the same pins.

    python -m asdrvck.views_check [CELL...] [--build-dir build/views]      (make views-check)

Four checks per cell; each finding is one line naming the cell, the view and the place:

1. regen   lef/<cell>.lef equals the LEF that `asdrvck build cells/<cell>.py` writes now, byte for byte (the build
           writes no date or tool version into the LEF, so no normalisation is applied).
2. lefgds  every LEF pin RECT (pin N, layer L) lies wholly on drawn L metal of the built GDS, and that metal's net
           (connectivity through the whole metal/via stack Metal1..TopMetal2, flat) carries a label N of the top
           cell (L'.text, datatype 25, on any metal L' of the net); and every GDS pin of the top cell (an L.pin,
           datatype 2, box with an L.text label on it: the build's pin convention, asdrvck/build.py Cell.pin and
           Cell.rails) is covered by LEF RECTs of that pin on L. A top-cell .pin box with no label is a finding.
3. ports   pin names per view: LEF (lef/<cell>.lef, all pins), Verilog (verilog/asdrvck.v with USE_POWER_PINS
           defined: supplies included), schematic (xschem/<cell>.sym port boxes and the ipin/opin/iopin labels of
           xschem/<cell>.sch), Liberty (lib/*.lib: pin and pg_pin of the cell; also its area equals the LEF SIZE
           area). Every view that exists must equal the LEF pins. A missing LEF, Verilog module or schematic is a
           finding (the caller may excuse schematics still being drawn); Liberty covers only the cells it
           characterises, so a cell absent from lib/ is listed, not a finding.
4. covers  the LEF shows a router every GDS shape on the layers it routes and cuts through (Metal1..TopMetal2,
           Via1..TopVia2): each lies under an OBS rect or a PIN rect of its own net on the same layer
           (lef_covers_gds; reports/rowblock.md: what a router does near shapes its LEF view lacks).

Exit 0 when every check is clean, 1 with findings, 2 on bad input.
"""
from __future__ import annotations

import argparse
import re
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from . import tech
from .build import METAL_STACK, METALS
from .lef import LefError, read_lef

ROOT = Path(__file__).resolve().parent.parent
DBU = 0.001


@dataclass
class CellViews:
    cell: str
    views: dict = field(default_factory=dict)      # view -> sorted pin list, or None when the view is missing
    findings: list = field(default_factory=list)   # (check, text)

    def add(self, check, text):
        self.findings.append((check, text))


# ------------------------------------------------------------------------------------------ 1. LEF regeneration

def lef_regen(committed: Path, rebuilt: Path) -> list[str]:
    """'' list when equal byte for byte, else the first differing line."""
    if not committed.exists():
        return [f"{committed} missing (make cells copies build/<cell>.lef there)"]
    a, b = committed.read_bytes(), rebuilt.read_bytes()
    if a == b:
        return []
    la, lb = a.decode(errors="replace").splitlines(), b.decode(errors="replace").splitlines()
    for i, (x, y) in enumerate(zip(la, lb)):
        if x != y:
            return [f"{committed} differs from the rebuilt LEF at line {i + 1}: {x.strip()!r} vs {y.strip()!r}"]
    return [f"{committed} differs from the rebuilt LEF in length: {len(la)} vs {len(lb)} lines"]


# ------------------------------------------------------------------------------------------ 2. LEF pins vs GDS

def _li(ly, name):
    return ly.layer(*tech.layer(name))


def _has_layer(name):
    try:
        tech.layer(name)
        return True
    except tech.KitError:
        return False


class Connectivity:
    """Flat net extraction of a cell's metal/via stack with the top cell's labels on the nets."""

    def __init__(self, ly: kdb.Layout, top: kdb.Cell):
        self.ly, self.top = ly, top
        self.l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(ly, top, []))
        self.reg = {}
        self.metal = {}
        for name in METAL_STACK:
            r = self.l2n.make_layer(_li(ly, name), name)
            self.reg[name] = r
            if name in METALS:
                self.metal[name] = kdb.Region(top.begin_shapes_rec(_li(ly, name))).merged()
        for lo, cut, hi in zip(METAL_STACK[0::2], METAL_STACK[1::2], METAL_STACK[2::2]):
            self.l2n.connect(self.reg[lo])
            self.l2n.connect(self.reg[lo], self.reg[cut])
            self.l2n.connect(self.reg[cut], self.reg[hi])
        self.l2n.connect(self.reg[METAL_STACK[-1]])
        self.l2n.extract_netlist()
        # labels of the top cell only (a subcell's labels name nets of the subcell, not pins of this cell)
        self.labels = {}   # net cluster id -> {label}
        self.texts = {}    # metal -> [(string, DPoint)]
        for m in METALS:
            if not _has_layer(f"{m}.text"):
                continue
            for s in top.shapes(_li(ly, f"{m}.text")).each():
                if not s.is_text():
                    continue
                p = kdb.DPoint(s.text.x * ly.dbu, s.text.y * ly.dbu)
                self.texts.setdefault(m, []).append((s.text.string, p))
                net = self.net_at(m, p)
                if net is not None:
                    self.labels.setdefault(net.cluster_id, set()).add(s.text.string)

    def net_at(self, metal: str, p: kdb.DPoint):
        return self.l2n.probe_net(self.reg[metal], p)

    def names(self, net) -> set:
        return self.labels.get(net.cluster_id, set()) if net is not None else set()


def _fmt_box(b):
    return f"({b.left:.3f},{b.bottom:.3f};{b.right:.3f},{b.top:.3f})"


def _gds_and_macro(gds: Path, lef: Path, cell: str):
    """(layout, top cell, LEF macro, connectivity) of `cell`, or a one-line finding when either view lacks it."""
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    if top is None:
        return f"{gds}: no cell {cell}"
    macro = read_lef(lef).macros.get(cell)
    if macro is None:
        return f"{lef}: no MACRO {cell}"
    return ly, top, macro, Connectivity(ly, top)


def lef_vs_gds(gds: Path, lef: Path, cell: str) -> list[str]:
    """Findings of check 2 (empty when every LEF pin is on its net's metal and every GDS pin is in the LEF)."""
    loaded = _gds_and_macro(gds, lef, cell)
    if isinstance(loaded, str):
        return [loaded]
    ly, top, macro, con = loaded
    out = []
    lef_rects = {}   # (pin, layer) -> Region
    for pin in macro.pins.values():
        for layer, x1, y1, x2, y2 in pin.rects:
            box = kdb.DBox(x1, y1, x2, y2)
            lef_rects.setdefault((pin.name, layer), kdb.Region()).insert(box.to_itype(DBU))
            where = f"LEF pin {pin.name} {layer} {_fmt_box(box)}"
            if layer not in con.metal:
                out.append(f"{where}: layer is not a routing metal of the GDS")
                continue
            off = kdb.Region(box.to_itype(DBU)) - con.metal[layer]
            if not off.is_empty():
                out.append(f"{where}: {off.area() * DBU * DBU:.3f} um^2 of it is not on drawn {layer}")
                continue
            names = con.names(con.net_at(layer, box.center()))
            if pin.name not in names:
                out.append(f"{where}: the {layer} under it is on net "
                           f"{'/'.join(sorted(names)) if names else '(no label)'}, not {pin.name}")
    # GDS pins of the top cell
    for m in METALS:
        if not _has_layer(f"{m}.pin"):
            continue
        texts = con.texts.get(m, [])
        for s in top.shapes(_li(ly, f"{m}.pin")).each():
            if s.is_text():
                continue
            b = s.dbbox()
            names = sorted({t for t, p in texts if b.contains(p)})
            if not names:
                out.append(f"GDS pin shape {m}.pin {_fmt_box(b)} has no {m}.text label")
                continue
            for n in names:
                cover = lef_rects.get((n, m))
                rest = kdb.Region(b.to_itype(DBU)) - (cover or kdb.Region())
                if not rest.is_empty():
                    out.append(f"GDS pin {n} {m}.pin {_fmt_box(b)} is not covered by LEF pin {n} on {m}"
                               + ("" if cover else " (LEF has no such pin rect)"))
    return out


def lef_covers_gds(gds: Path, lef: Path, cell: str, layers=tuple(METAL_STACK)) -> list[str]:
    """Findings of check 4 (empty when the LEF shows a router every shape of the cell on `layers`).

    Every GDS shape of the cell (top cell and subcells, flat) on a routing or cut layer a router uses (Metal1 ...
    TopMetal2, Via1 ... TopVia2) must lie under LEF rectangles of the same layer: an OBS, or a PIN whose name is
    the net of that shape. A shape outside both is invisible to a router, which may put its own wire or via on or
    beside it (a short, or a spacing/via-size fault in the merged GDS); a PIN over metal of another net lets the
    router connect that net to the pin."""
    loaded = _gds_and_macro(gds, lef, cell)
    if isinstance(loaded, str):
        return [loaded]
    ly, top, macro, con = loaded
    out = []
    for layer in layers:
        drawn = kdb.Region(top.begin_shapes_rec(_li(ly, layer))).merged()
        if drawn.is_empty():
            continue
        cover = kdb.Region()
        for lay, x1, y1, x2, y2 in macro.obs:
            if lay == layer:
                cover.insert(kdb.DBox(x1, y1, x2, y2).to_itype(DBU))
        for pin in macro.pins.values():
            for lay, x1, y1, x2, y2 in pin.rects:
                if lay != layer:
                    continue
                box = kdb.DBox(x1, y1, x2, y2)
                cover.insert(box.to_itype(DBU))
                # every drawn piece under the pin rect must be on the pin's net
                for piece in (drawn & kdb.Region(box.to_itype(DBU))).each():
                    p = piece.bbox().center().to_dtype(DBU)
                    if not piece.inside(piece.bbox().center()):
                        p = next(piece.each_point_hull()).to_dtype(DBU)
                    names = con.names(con.net_at(layer, p))
                    if pin.name not in names:
                        out.append(f"LEF pin {pin.name} {layer} {_fmt_box(box)} lies over GDS {layer} of net "
                                   f"{'/'.join(sorted(names)) if names else '(no label)'} at "
                                   f"{_fmt_box(piece.bbox().to_dtype(DBU))}")
        for piece in (drawn - cover.merged()).each():
            out.append(f"GDS {layer} {_fmt_box(piece.bbox().to_dtype(DBU))} is under no LEF rect on {layer} "
                       f"(neither a PIN nor an OBS)")
    return out


# ------------------------------------------------------------------------------------------ 3. pin names per view

def _preprocess_power(text: str) -> str:
    """`ifdef USE_POWER_PINS ... `else ... `endif with USE_POWER_PINS defined (the only macro the models use)."""
    out, stack = [], []
    for line in text.splitlines():
        s = line.strip()
        m = re.match(r"`(ifdef|ifndef)\s+(\w+)", s)
        if m:
            on = (m.group(2) == "USE_POWER_PINS") == (m.group(1) == "ifdef")
            stack.append(on)
            continue
        if s.startswith("`else"):
            stack[-1] = not stack[-1]
            continue
        if s.startswith("`endif"):
            stack.pop()
            continue
        if all(stack):
            out.append(line)
    return "\n".join(out)


def verilog_ports(path: Path) -> dict:
    """{module: [ports]} of a Verilog file, USE_POWER_PINS defined."""
    text = _preprocess_power(re.sub(r"//[^\n]*", "", path.read_text()))
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    return {m.group(1): [p.strip() for p in m.group(2).split(",") if p.strip()]
            for m in re.finditer(r"\bmodule\s+(\w+)\s*\((.*?)\)\s*;", text, re.S)}


def schematic_ports(cell: str, xschem_dir: Path) -> dict:
    """{'sym': [...], 'sch': [...]} for the files that exist."""
    out = {}
    sym, sch = xschem_dir / f"{cell}.sym", xschem_dir / f"{cell}.sch"
    if sym.exists():
        out["sym"] = re.findall(r"^B 5 [^{]*\{[^}]*\bname=(\S+?)[\s}]", sym.read_text(), re.M)
    if sch.exists():
        out["sch"] = re.findall(r"^C \{(?:ipin|opin|iopin)\.sym\}[^{]*\{[^}]*\blab=(\S+?)[\s}]", sch.read_text(), re.M)
    return out


def _block_end(text: str, i: int) -> int:
    depth = 0
    for k in range(i, len(text)):
        if text[k] == "{":
            depth += 1
        elif text[k] == "}":
            depth -= 1
            if depth == 0:
                return k
    return len(text)


def liberty_cells(path: Path) -> dict:
    """{cell: {'pins': [...], 'area': float|None}} of a Liberty file (pin and pg_pin groups of each cell)."""
    text = re.sub(r"/\*.*?\*/", "", path.read_text(), flags=re.S)
    out = {}
    for m in re.finditer(r"\bcell\s*\(\s*\"?(\w+)\"?\s*\)\s*\{", text):
        body = text[m.end() - 1:_block_end(text, m.end() - 1) + 1]
        # only the cell's own groups: drop nested groups' bodies below pin level is not needed, pin names are unique
        pins = re.findall(r"\b(?:pg_pin|pin)\s*\(\s*\"?(\w+)\"?\s*\)\s*\{", body)
        a = re.search(r"^\s*area\s*:\s*([0-9.eE+-]+)\s*;", body, re.M)
        out[m.group(1)] = {"pins": pins, "area": float(a.group(1)) if a else None}
    return out


def port_views(cell: str, root: Path = ROOT) -> dict:
    """view -> sorted pin names (None: the view does not exist for the cell)."""
    v = {}
    lef = root / "lef" / f"{cell}.lef"
    v["lef"] = sorted(read_lef(lef).macros[cell].pins) if lef.exists() and cell in read_lef(lef).macros else None
    vl = root / "verilog" / "asdrvck.v"
    mods = verilog_ports(vl) if vl.exists() else {}
    v["verilog"] = sorted(mods[cell]) if cell in mods else None
    sp = schematic_ports(cell, root / "xschem")
    v["schematic.sym"] = sorted(sp["sym"]) if "sym" in sp else None
    v["schematic.sch"] = sorted(sp["sch"]) if "sch" in sp else None
    for lib in sorted((root / "lib").glob("*.lib")):
        cells = liberty_cells(lib)
        v[f"liberty:{lib.name}"] = sorted(cells[cell]["pins"]) if cell in cells else None
    return v


def check_ports(cell: str, root: Path = ROOT, excuse_schematic=False) -> CellViews:
    cv = CellViews(cell, port_views(cell, root))
    ref = cv.views["lef"]
    if ref is None:
        cv.add("ports", f"{cell}: no LEF view lef/{cell}.lef")
    if cv.views["verilog"] is None:
        cv.add("ports", f"{cell}: no Verilog module {cell} in verilog/asdrvck.v")
    if cv.views["schematic.sym"] is None and cv.views["schematic.sch"] is None and not excuse_schematic:
        cv.add("ports", f"{cell}: no schematic xschem/{cell}.sch/.sym")
    elif (cv.views["schematic.sym"] is None) != (cv.views["schematic.sch"] is None) and not excuse_schematic:
        cv.add("ports", f"{cell}: only one of xschem/{cell}.sch and .sym exists")
    if ref is not None:
        for view, pins in cv.views.items():
            if view == "lef" or pins is None:
                continue
            if pins != ref:
                cv.add("ports", f"{cell}: {view} pins differ from LEF: only in {view} "
                       f"{sorted(set(pins) - set(ref))}, only in LEF {sorted(set(ref) - set(pins))}"
                       + (f", duplicates {sorted({p for p in pins if pins.count(p) > 1})}"
                          if len(set(pins)) != len(pins) else ""))
        lef = read_lef(root / "lef" / f"{cell}.lef").macros[cell]
        for lib in sorted((root / "lib").glob("*.lib")):
            c = liberty_cells(lib).get(cell)
            if c is None:
                continue
            want = lef.size[0] * lef.size[1]
            if c["area"] is None or abs(c["area"] - want) > 1e-6 * max(1.0, want):
                cv.add("ports", f"{cell}: {lib.name} area {c['area']} is not the LEF SIZE area {want:g} um^2")
    return cv


def liberty_extra_cells(cells, root: Path = ROOT) -> list[str]:
    """Liberty cells that are not shipped cells."""
    out = []
    for lib in sorted((root / "lib").glob("*.lib")):
        out += [f"{lib.name}: cell {c} is not a shipped cell" for c in liberty_cells(lib) if c not in cells]
    return out


# ------------------------------------------------------------------------------------------ all together

def shipped_cells(root: Path = ROOT) -> list[str]:
    return sorted(p.stem for p in (root / "cells").glob("*.py") if p.stem != "template" and not p.stem.startswith("_"))


def check_cell(cell: str, build_dir: Path, root: Path = ROOT, excuse_schematic=False, built=None) -> CellViews:
    """All four checks on one cell; `built` is the build() result (else the cell is built into build_dir)."""
    from .build import build
    if built is None:
        built = build(root / "cells" / f"{cell}.py", build_dir)
    cv = check_ports(cell, root, excuse_schematic)
    for f in lef_regen(root / "lef" / f"{cell}.lef", Path(built["lef"])):
        cv.add("regen", f"{cell}: {f}")
    for f in lef_vs_gds(Path(built["gds"]), Path(built["lef"]), cell):
        cv.add("lefgds", f"{cell} (built): {f}")
    for f in lef_covers_gds(Path(built["gds"]), Path(built["lef"]), cell):
        cv.add("covers", f"{cell} (built): {f}")
    committed = root / "lef" / f"{cell}.lef"
    if committed.exists():
        try:
            for f in lef_vs_gds(Path(built["gds"]), committed, cell):
                cv.add("lefgds", f"{cell} (lef/): {f}")
        except LefError as e:
            cv.add("lefgds", f"{cell}: {e}")
    return cv


def table(results: list[CellViews]) -> str:
    views = []
    for r in results:
        views += [v for v in r.views if v not in views]
    lines = ["| cell | " + " | ".join(views) + " | findings |", "|" + "---|" * (len(views) + 2)]
    for r in results:
        lines.append(f"| {r.cell} | " + " | ".join("-" if r.views.get(v) is None else str(len(r.views[v]))
                                                   for v in views) + f" | {len(r.findings)} |")
    return "\n".join(lines)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("cells", nargs="*", help="cell names (default: every cells/*.py)")
    ap.add_argument("--build-dir", default=None, help="where to rebuild the cells (default: a scratch folder)")
    a = ap.parse_args(argv)
    cells = a.cells or shipped_cells()
    bad = [c for c in cells if not (ROOT / "cells" / f"{c}.py").exists()]
    if bad:
        print(f"views_check: error: no cell file cells/{bad[0]}.py", file=sys.stderr)
        return 2
    from .build import BuildError
    with tempfile.TemporaryDirectory(prefix="views-") as tmp:
        bd = Path(a.build_dir) if a.build_dir else Path(tmp)
        results = []
        for c in cells:
            try:
                results.append(check_cell(c, bd))
            except BuildError as e:
                r = CellViews(c)
                r.add("build", f"{c}: build failed: {e}")
                results.append(r)
    print("Pins per view (- = view missing):\n")
    print(table(results))
    n = 0
    for r in results:
        for check, text in r.findings:
            print(f"[{check}] {text}")
            n += 1
    for text in liberty_extra_cells(cells):
        print(f"[ports] {text}")
        n += 1
    print(f"{n} finding(s)")
    return 1 if n else 0


if __name__ == "__main__":
    sys.exit(main())
