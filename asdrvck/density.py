"""Current-density deck: does the drawn metal, via and contact of a net carry its DC current within the kit's limits?

Limits (``asdrvck/data/jmax.csv``)
---------------------------------
Read by command from the kit's process spec, ``libs.doc/doc/SG13G2_os_process_spec.pdf`` (Rev. 1.2), section
2.15 "Maximum Current Densities" (11 years at 105 C, measurement condition A.v: electromigration, < 0.01 %
failures) and the rppd / rhigh tables (sections 2.8, 2.9), with pypdf: ``make density-table``
(``python -m asdrvck.density --table asdrvck/data/jmax.csv``). Each row keeps its source page; nothing is retyped.
tests/test_density.py re-reads the PDF and compares, and compares the metal and via rows with the tech LEF's
``DCCURRENTDENSITY``.

Model (what is assumed)
-----------------------
* ``--current NET=mA[@OTHER]``: the DC current of a labelled net (with ``@OTHER``: only into the devices whose
  other source/drain is on net OTHER, e.g. ``iovss=30@pad`` for a pad's driver, not its level shifters). It
  enters at the net's pin (every port of the cell's LEF pin: <gds stem>.lef beside the GDS or ``--lef``; without
  a LEF the top cell's ``.pin`` shapes holding a label of the net, else the label points) and leaves through the
  source/drain diffusion of the net's MOS devices (or the heads of its resistors). A driver pulls up or down, not both: the FULL current is
  checked once into the NMOS fingers of the net and once into the PMOS fingers (and once into its resistors);
  inside a group it splits over the fingers in proportion to finger width (W_f / W_group). Gates carry no DC.
* The net's conductors are taken from the shared extraction (asdrvck.netlist: the kit LVS deck's connectivity,
  Activ - Cont - Metal1 - Via1 - ... - TopVia2 - TopMetal2). Each metal of the net is cut into tiles (the
  horizontal trapezoid bands of the merged shape, split again at the edges of via/contact arrays, pins and
  neighbouring bands); two tiles that touch exchange at most J x (length of their common edge); a via or contact
  edge between two tiles carries at most (cuts in both) x I_cut. This is a flow network; the largest flow from
  the pin to the fingers (each finger asking its share) is computed (networkx max-flow). If it is smaller than
  the current, the minimum cut is the bottleneck: its edges (the narrowest cross-section, the fewest cuts) are
  marked with their width or cut count, the current that must cross them and their limit. The cut edges are
  then lifted and the flow re-run, so that every bottleneck in series OF THE SAME (minimal) capacity is marked
  (up to 12 per group), e.g. each section of one too-narrow trunk. A larger bottleneck that is still too small
  shows after the smallest is fixed: re-run after a fix.
* Max-flow lets the current choose its paths, so the check is necessary, not sufficient: real DC current
  divides by resistance and can crowd a branch that the flow avoids. It never flags metal that could not be
  fixed by widening it.
* Metal limits are J x width (JMAX rows). The spec's fixed IMAX for the narrowest lines (Metal1 0.36 mA for
  w = 0.16 ... 0.36 um; Metal2-5 0.6 mA for 0.2 ... 0.3 um) is NOT applied: J x width is lower there, so the
  deck is conservative on minimum-width lines (up to 0.36/0.16 on Metal1). Diffusion and GatPoly carry no limit
  in the table and are not checked, except resistor bodies (rppd 1.2, rhigh 0.6 mA per um of width; rsil is
  "limited by contacts", spec 2.7).
* Nets without MOS or resistor terminals, or without a pin, are bad input (exit 2).

Currents from a bench: ``--op RAW --current X=i(VMX)`` takes |I(VMX)| of the operating point in the ngspice raw
file RAW (a bench with a 0 V source in series with the pin, ``op`` then ``write RAW``; e.g.
tests/cases/density_hyb_op.spice on the Magic-extracted hyb_isrc).

CLI: ``asdrvck density GDS --current OUT=16.5 [--current VDDIO=16.5] [--cell C] [-o X.lyrdb]``; exit 0 clean,
1 findings, 2 bad input. Python: ``asdrvck.check_density(gds, cell, currents={'OUT': 16.5})`` returns the
marker database; ``analyse(...)`` also returns the per-group results.
"""
from __future__ import annotations

import csv
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb
import networkx as nx

from . import netlist as _netlist
from . import tech
from .markers import InputError, add_marker, category, new_db, output_path, save_db

SPEC_PDF = "libs.doc/doc/SG13G2_os_process_spec.pdf"
TABLE = Path(__file__).parent / "data" / "jmax.csv"
METALS = _netlist.METALS
VIAS = _netlist.VIAS
MAX_CUTS = 12
EPS = 1e-9

# ------------------------------------------------------------------------------------------------- table
_SPEC_LAYER = {"Contact": "Cont"}
_ROW = re.compile(r"^(Metal\d|TopMetal\d|Contact|Via\d|TopVia\d)\s+((?:IMAX|JMAX)\w+)\s+(mA/µm|mA/Cnt|mA/Via|mA)\s+"
                  r"([\d.]+)\s+A\.v(?:\s+w\s*(=|>)\s*([\d.]+)(?:\s*(?:\.\.\.|…)\s*([\d.]+))?\s*µm)?\s*$")
_RES = re.compile(r"Max\. Current Density\s+(IMR(\w+))\s+(mA/µm)\s+([\d.]+)")
FIELDS = ["layer", "name", "unit", "value", "w_min", "w_max", "kind", "page", "section"]


def spec_pdf() -> Path:
    return tech.kit_path(SPEC_PDF)


def read_spec(pdf=None) -> list[dict]:
    """The current-limit rows of the kit's process spec, read from the PDF text (pypdf)."""
    import pypdf
    path = Path(pdf) if pdf else spec_pdf()
    if not path.is_file():
        raise InputError(f"process spec not found: {path}")
    reader = pypdf.PdfReader(str(path))
    rows = []
    section = None
    for pno, page in enumerate(reader.pages, 1):
        text = (page.extract_text() or "").replace("\u03bc", "\u00b5")   # Greek mu -> micro sign
        for line in text.splitlines():
            line = line.strip()
            m = re.match(r"^(2\.\d+)\s+(\S.*)$", line)
            if m and not re.search(r"\.{5}", line):
                section = f"{m.group(1)} {m.group(2)}"
            m = _ROW.match(line)
            if m and section and section.startswith("2.15"):
                layer, name, unit, value, op, w1, w2 = m.groups()
                if op == "=":
                    wmin, wmax = w1, w2 or w1
                elif op == ">":
                    wmin, wmax = w1, ""
                else:
                    wmin = wmax = ""
                kind = "cut" if unit in ("mA/Cnt", "mA/Via") else ("line" if unit == "mA" else "metal")
                rows.append(dict(layer=_SPEC_LAYER.get(layer, layer), name=name, unit=unit, value=value,
                                 w_min=wmin, w_max=wmax, kind=kind, page=pno, section=section))
                continue
            m = _RES.search(line)
            if m and section:
                name, dev, unit, value = m.groups()
                rows.append(dict(layer="r" + dev.lower(), name=name, unit=unit, value=value, w_min="", w_max="",
                                 kind="resistor", page=pno, section=section))
    if not rows:
        raise InputError(f"no current-density rows found in {path}")
    return rows


def write_table(out, pdf=None) -> Path:
    rows = read_spec(pdf)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    with open(out, "w", newline="") as f:
        f.write(f"# written by `python -m asdrvck.density --table` from $PDK_ROOT/ihp-sg13g2/{SPEC_PDF} "
                "(Rev. 1.2; 11 years at 105 C); do not edit\n")
        w = csv.DictWriter(f, FIELDS, lineterminator="\n")
        w.writeheader()
        w.writerows(rows)
    return out


def read_table(path=TABLE) -> list[dict]:
    with open(path) as f:
        rows = list(csv.DictReader(line for line in f if not line.startswith("#")))
    if not rows:
        raise InputError(f"empty current-density table {path}")
    return rows


@dataclass
class Limits:
    j: dict                 # metal -> mA/um
    cut: dict               # cut layer -> mA per cut
    res: dict               # resistor type -> mA/um of width
    src: dict               # layer -> (name, page)

    def text(self, layer):
        name, page = self.src[layer]
        if layer in self.j:
            return f"{name} {self.j[layer]:g} mA/um, spec p.{page}"
        if layer in self.cut:
            return f"{name} {self.cut[layer]:g} mA/cut, spec p.{page}"
        return f"{name} {self.res[layer]:g} mA/um, spec p.{page}"


def limits(path=TABLE) -> Limits:
    L = Limits({}, {}, {}, {})
    for r in read_table(path):
        v = float(r["value"])
        if r["kind"] == "metal":
            L.j[r["layer"]] = v
        elif r["kind"] == "cut":
            L.cut[r["layer"]] = v
        elif r["kind"] == "resistor":
            L.res[r["layer"]] = v
        else:
            continue
        L.src[r["layer"]] = (r["name"], r["page"])
    missing = [m for m in METALS if m not in L.j] + [v for v in VIAS + ("Cont",) if v not in L.cut]
    if missing:
        raise InputError(f"current-density table {path} lacks {', '.join(missing)}")
    return L


def lef_dc_density(path=None) -> dict:
    """{layer: DCCURRENTDENSITY AVERAGE} of the kit's tech LEF (mA/um for routing, mA per cut for cuts)."""
    text = Path(path or tech.kit_path(tech.TECH_LEF)).read_text()
    out, layer = {}, None
    for line in text.splitlines():
        s = line.split("#")[0].split()
        if len(s) >= 2 and s[0] == "LAYER" and not line.startswith(" ") and layer is None:
            layer = s[1]
        elif len(s) >= 2 and s[0] == "END" and s[1] == layer:
            layer = None
        elif layer and len(s) >= 3 and s[0] == "DCCURRENTDENSITY" and s[1] == "AVERAGE":
            out[layer] = float(s[2])
    return out


# ------------------------------------------------------------------------------------------------- ngspice .op

def read_op(path) -> dict:
    """{name: value} of the first point of an ngspice raw file (binary or ascii; e.g. `op` then `write x.raw`).
    Names are lower case as ngspice writes them: 'v(x)', 'i(vmx)' (older ngspice: 'vmx#branch' -> also 'i(vmx)')."""
    import struct
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as e:
        raise InputError(f"cannot read {path}: {e.strerror}") from None
    names, nvar, npts, flags, pos = [], None, None, "", 0
    lines = iter(data.split(b"\n"))
    consumed = 0
    mode = None
    for raw in lines:
        consumed += len(raw) + 1
        line = raw.decode("latin-1").rstrip("\r")
        key = line.split(":", 1)[0].strip().lower()
        if key == "flags":
            flags = line.split(":", 1)[1].strip().lower()
        elif key == "no. variables":
            nvar = int(line.split(":", 1)[1])
        elif key == "no. points":
            npts = int(line.split(":", 1)[1])
        elif key == "variables":
            for _ in range(nvar or 0):
                v = next(lines)
                consumed += len(v) + 1
                parts = v.decode("latin-1").split()
                names.append(parts[1].lower())
        elif key in ("binary", "values"):
            mode = key
            pos = consumed
            break
    if mode is None or not names or not npts:
        raise InputError(f"{path} is not an ngspice raw file with data")
    cplx = "complex" in flags
    if mode == "binary":
        n = len(names) * (2 if cplx else 1)
        if len(data) < pos + 8 * n:
            raise InputError(f"{path}: truncated raw data")
        vals = struct.unpack_from(f"<{n}d", data, pos)
        vals = vals[0::2] if cplx else vals
    else:
        toks = data[pos:].decode("latin-1").split()
        # '0 v0' then one value per line: drop the point index
        vals = [float(t.split(",")[0]) for t in toks[1:1 + len(names)]]
    out = {}
    for nme, v in zip(names, vals):
        out[nme] = float(v)
        if nme.endswith("#branch"):
            out[f"i({nme[:-7]})"] = float(v)
    return out


# ------------------------------------------------------------------------------------------------- geometry

class _Index:
    def __init__(self, step):
        self.step = step
        self.b = {}

    def add(self, key, box):
        s = self.step
        for i in range(box.left // s, box.right // s + 1):
            for j in range(box.bottom // s, box.top // s + 1):
                self.b.setdefault((i, j), []).append((key, box))

    def query(self, box):
        s = self.step
        seen = set()
        for i in range(box.left // s, box.right // s + 1):
            for j in range(box.bottom // s, box.top // s + 1):
                for key, b in self.b.get((i, j), ()):
                    if key not in seen:
                        seen.add(key)
                        yield key, b

    def at(self, p):
        s = self.step
        for key, b in self.b.get((p.x // s, p.y // s), ()):
            if b.contains(p):
                return key
        return None


@dataclass
class Edge:
    kind: str               # 'metal' | 'cut' | 'demand'
    layer: str
    cap: float              # mA
    size: float = 0.0       # um (metal: common edge length) or cuts
    geom: list = field(default_factory=list)   # kdb.Box (dbu)


class _NetGraph:
    """Tiles of one net and their edges (the flow network without source and sinks)."""

    def __init__(self, net, lim: Limits, dbu, extra_boxes):
        self.dbu = dbu
        self.G = nx.DiGraph()
        self.edges = {}          # (u, v) sorted -> Edge
        self.tiles = {}          # layer -> _Index of tiles
        self.tile_box = {}
        nm = max(1, round(0.001 / dbu))
        cuts = {v: [p for p in net.shapes(v, False).each()] for v in VIAS + ("Cont",)}
        feats = {m: list(extra_boxes.get(m, [])) for m in METALS}
        for v, lo, hi in zip(("Cont",) + VIAS, (None,) + METALS, METALS):
            if not cuts[v]:
                continue
            clusters = kdb.Region([p for p in cuts[v]]).sized(round(0.16 / dbu)).merged()
            for c in clusters.each():
                b = c.bbox().enlarged(-round(0.16 / dbu), -round(0.16 / dbu))
                for m in (lo, hi):
                    if m:
                        feats[m].append(b)
        for m in METALS:
            reg = net.shapes(m)
            if reg.is_empty():
                continue
            self._tile_layer(m, reg, feats[m], lim.j[m], nm)
        # cuts between metals
        for v, lo, hi in zip(VIAS, METALS, METALS[1:]):
            pairs = {}
            for p in cuts[v]:
                c = p.bbox().center()
                a, b = self.tiles.get(lo), self.tiles.get(hi)
                ta = a.at(c) if a else None
                tb = b.at(c) if b else None
                if ta is None or tb is None:
                    continue
                pairs.setdefault((ta, tb), []).append(p.bbox())
            for (ta, tb), boxes in pairs.items():
                self.add(ta, tb, Edge("cut", v, len(boxes) * lim.cut[v], len(boxes), boxes))
        self.cont = cuts["Cont"]

    def _tile_layer(self, m, reg, feats, j, nm):
        bands = [p.bbox() for p in reg.decompose_trapezoids_to_region(kdb.Polygon.TD_htrapezoids).each()]
        step = max(1000, round(2.0 / self.dbu))
        bidx = _Index(step)
        for i, b in enumerate(bands):
            bidx.add(i, b)
        fidx = _Index(step)
        for i, f in enumerate(feats):
            fidx.add(i, f)
        above = {i: [] for i in range(len(bands))}
        for i, b in enumerate(bands):
            probe = kdb.Box(b.left, b.top, b.right, b.top)
            for k, a in bidx.query(probe):
                if k != i and a.bottom == b.top and min(a.right, b.right) - max(a.left, b.left) > 0:
                    above[i].append(k)
        below = {i: [] for i in range(len(bands))}
        for i, ks in above.items():
            for k in ks:
                below[k].append(i)
        right = {i: [] for i in range(len(bands))}    # bands side by side (the decomposition makes them too)
        for i, b in enumerate(bands):
            probe = kdb.Box(b.right, b.bottom, b.right, b.top)
            for k, a in bidx.query(probe):
                if k != i and a.left == b.right and min(a.top, b.top) - max(a.bottom, b.bottom) > 0:
                    right[i].append(k)
        left = {i: [] for i in range(len(bands))}
        for i, ks in right.items():
            for k in ks:
                left[k].append(i)
        grids = []
        for i, b in enumerate(bands):
            xs = {b.left, b.right}
            ys = {b.bottom, b.top}
            for k in above[i] + below[i]:
                for x in (bands[k].left, bands[k].right):
                    if b.left < x < b.right:
                        xs.add(x)
            for k in left[i] + right[i]:
                for y in (bands[k].bottom, bands[k].top):
                    if b.bottom < y < b.top:
                        ys.add(y)
            for _, f in fidx.query(b):
                if f.right <= b.left or f.left >= b.right or f.top <= b.bottom or f.bottom >= b.top:
                    continue
                for x in (f.left, f.right):
                    if b.left < x < b.right:
                        xs.add(x)
                for y in (f.bottom, f.top):
                    if b.bottom < y < b.top:
                        ys.add(y)
            xs, ys = sorted(xs), sorted(ys)
            grids.append((xs, ys))
        idx = _Index(step)
        self.tiles[m] = idx
        for i, (xs, ys) in enumerate(grids):
            for a in range(len(xs) - 1):
                for c in range(len(ys) - 1):
                    t = (m, i, a, c)
                    box = kdb.Box(xs[a], ys[c], xs[a + 1], ys[c + 1])
                    idx.add(t, box)
                    self.tile_box[t] = box
                    self.G.add_node(t)
                    if a:
                        self.add((m, i, a - 1, c), t, Edge("metal", m, j * (ys[c + 1] - ys[c]) * self.dbu,
                                                           (ys[c + 1] - ys[c]) * self.dbu,
                                                           [kdb.Box(xs[a], ys[c], xs[a], ys[c + 1])]))
                    if c:
                        self.add((m, i, a, c - 1), t, Edge("metal", m, j * (xs[a + 1] - xs[a]) * self.dbu,
                                                           (xs[a + 1] - xs[a]) * self.dbu,
                                                           [kdb.Box(xs[a], ys[c], xs[a + 1], ys[c])]))
        # between touching bands: top row of i against bottom row of k
        for i, ks in above.items():
            xi, yi = grids[i]
            for k in ks:
                xk, yk = grids[k]
                y = bands[i].top
                for a in range(len(xi) - 1):
                    for c in range(len(xk) - 1):
                        lo, hi = max(xi[a], xk[c]), min(xi[a + 1], xk[c + 1])
                        if hi - lo > 0:
                            self.add((m, i, a, len(yi) - 2), (m, k, c, 0),
                                     Edge("metal", m, j * (hi - lo) * self.dbu, (hi - lo) * self.dbu,
                                          [kdb.Box(lo, y, hi, y)]))
        # side by side: right column of i against left column of k
        for i, ks in right.items():
            xi, yi = grids[i]
            for k in ks:
                xk, yk = grids[k]
                x = bands[i].right
                for a in range(len(yi) - 1):
                    for c in range(len(yk) - 1):
                        lo, hi = max(yi[a], yk[c]), min(yi[a + 1], yk[c + 1])
                        if hi - lo > 0:
                            self.add((m, i, len(xi) - 2, a), (m, k, 0, c),
                                     Edge("metal", m, j * (hi - lo) * self.dbu, (hi - lo) * self.dbu,
                                          [kdb.Box(x, lo, x, hi)]))

    def add(self, u, v, e: Edge):
        key = (u, v) if u <= v else (v, u)
        if key in self.edges:     # parallel edges (two via groups on one tile pair): add up
            old = self.edges[key]
            old.cap += e.cap
            old.size += e.size
            old.geom += e.geom
            e = old
        self.edges[key] = e
        self.G.add_edge(u, v, capacity=e.cap)
        self.G.add_edge(v, u, capacity=e.cap)


# ------------------------------------------------------------------------------------------------- deck

@dataclass
class Cut:
    edges: list             # Edge
    needed: float           # mA that must cross
    capacity: float         # mA the cut carries


@dataclass
class GroupResult:
    net: str
    group: str              # 'nmos' | 'pmos' | 'res'
    current: float
    devices: list           # (name, type, W)
    width: float            # total W of the group
    flow: float             # mA reached the fingers with every limit held
    cuts: list = field(default_factory=list)
    res_over: list = field(default_factory=list)   # (device, W, share mA, limit mA)
    through: str | None = None   # only devices whose other channel terminal is on this net
    no_path: float = 0.0    # mA that found no conductor path at all (the fingers beyond are not wired to the pin)

    @property
    def ok(self):
        return not self.cuts and not self.res_over and not self.no_path


def _parse_current(spec, op=None):
    """'NET=mA', 'NET=i(VSRC)' (|current| of a voltage source in the operating point `op`, read_op()), each with
    an optional '@OTHER' -> (net, mA, other net or None)."""
    name, sep, val = str(spec).partition("=")
    if not sep or not name.strip():
        raise InputError(f"--current wants NET=mA[@OTHER], not '{spec}'")
    val, at, other = val.partition("@")
    if at and not other.strip():
        raise InputError(f"--current {spec}: name the other net after '@'")
    m = re.fullmatch(r"\s*i\(\s*([^()\s]+)\s*\)\s*", val, re.I)
    if m:
        if op is None:
            raise InputError(f"--current {spec}: a current from the operating point needs --op RAW")
        key = f"i({m.group(1).lower()})"
        if key not in op:
            raise InputError(f"--current {spec}: no {key} in the operating point")
        v = abs(op[key]) * 1e3
        if not math.isfinite(v) or v <= 0:
            raise InputError(f"--current {spec}: {key} is {op[key]:g} A in the operating point")
        return name.strip(), v, (other.strip() or None)
    try:
        v = float(val)
    except ValueError:
        raise InputError(f"--current {spec}: '{val}' is not a number (mA) nor i(SOURCE)") from None
    if not math.isfinite(v) or v <= 0:
        raise InputError(f"--current {spec}: the current must be a finite number > 0 mA")
    return name.strip(), v, (other.strip() or None)


def _lef_macro(lef, layout_or_path, cellname):
    """The LEF macro of the cell: `lef` (a path), else <gds stem>.lef beside the layout file; None if there is none."""
    from .lef import read_lef
    if lef is None and not isinstance(layout_or_path, kdb.Layout):
        cand = Path(layout_or_path).with_suffix(".lef")
        lef = cand if cand.is_file() else None
    if lef is None:
        return None
    if not Path(lef).is_file():
        raise InputError(f"cannot read LEF {lef}: no such file")
    macro = read_lef(lef).macros.get(cellname)
    if macro is None and lef is not None:
        return None
    return macro


def _pins(nl, net, macro=None):
    """Pin boxes (dbu) per metal: the LEF ports of the net's pin (every port: current may enter at any of them),
    else the top cell's .pin shapes that hold a label of the net, else the label points."""
    ly, top = nl.layout, nl.cell
    names = {n for n in net.names if "/" not in n} or {net.name}
    out = {}
    if macro is not None:
        low = {n.lower() for n in names}
        for pname, pin in macro.pins.items():
            if pname.lower() not in low:
                continue
            for lay, x1, y1, x2, y2 in pin.rects:
                if lay in METALS:
                    b = kdb.DBox(x1, y1, x2, y2).to_itype(nl.dbu)
                    if not (net.shapes(lay) & kdb.Region(b.enlarged(1, 1))).is_empty():
                        out.setdefault(lay, []).append(b)
        if out:
            return out
    for m in METALS:
        pts = []
        for purpose in (".text", ".pin"):
            try:
                li = ly.find_layer(*tech.layer(m + purpose))
            except tech.KitError:
                li = None
            if li is None:
                continue
            for s in top.shapes(li).each():
                if s.is_text() and s.text_string in names:
                    pts.append(kdb.Point(s.text.x, s.text.y))
        if not pts:
            continue
        boxes = []
        try:
            li = ly.find_layer(*tech.layer(m + ".pin"))
        except tech.KitError:
            li = None
        if li is not None:
            for s in top.shapes(li).each():
                if not s.is_text() and any(s.bbox().contains(p) for p in pts):
                    boxes.append(s.bbox())
        for p in pts:
            if not any(b.contains(p) for b in boxes):
                boxes.append(kdb.Box(p, p))
        # keep only pins on the net's own metal
        metal = net.shapes(m)
        boxes = [b for b in boxes if not (metal & kdb.Region(b.enlarged(1, 1))).is_empty()]
        if boxes:
            out[m] = boxes
    return out


def _groups(nl, net, other=None):
    """Device groups of the net; with `other` (a Net) only devices whose other channel terminal is on it."""
    out = {}
    for d in nl.devices:
        ends = [d.terminals.get(t) for t in d.channel_terminals]
        if other is not None and not (net.name in ends and other.name in ends):
            continue
        if d.type in _netlist.MOS_TYPES:
            if net.name not in (d.terminals.get("S"), d.terminals.get("D")):
                continue
            out.setdefault("nmos" if "nmos" in d.type else "pmos", []).append(d)
        elif net.name in (d.terminals.get("A"), d.terminals.get("B")):
            out.setdefault("res", []).append(d)
    return out


def _sinks(nl, net, devs, dbu):
    """[(terminal region (dbu), W share (um))] of the group's fingers on this net."""
    if devs[0].type in _netlist.MOS_TYPES:
        strips = list((net.shapes("nsd_fet") + net.shapes("psd_fet")).merged().each())
    else:
        strips = list(net.shapes("GatPoly").each())
    share = {}
    for d in devs:
        for gb, w in zip(d.gates, d.finger_W or [d.W]):
            g = kdb.Region(gb.to_itype(dbu).enlarged(2, 2))
            hit = [i for i, s in enumerate(strips) if not (kdb.Region(s) & g).is_empty()]
            for i in hit:
                share[i] = share.get(i, 0.0) + w / len(hit)
    return [(strips[i], w) for i, w in share.items()]


def _check_group(nl, net, gname, devs, current, lim, ng: _NetGraph, pins):
    dbu = nl.dbu
    G = ng.G.copy()
    S, T = ("S",), ("T",)
    for m, boxes in pins.items():
        idx = ng.tiles.get(m)
        if idx is None:
            continue
        for b in boxes:
            for t, tb in idx.query(b):
                ov = tb & b.enlarged(1, 1)
                if not ov.empty():
                    G.add_edge(S, t)          # no capacity attribute: infinite
    if not G.has_node(S) or G.out_degree(S) == 0:
        raise InputError(f"net {net.name}: no pin shape or label on its metal")
    sinks = _sinks(nl, net, devs, dbu)
    wtot = sum(w for _, w in sinks)
    if wtot <= 0:
        raise InputError(f"net {net.name}: no {gname} terminal found on the net's diffusion/poly")
    m1 = ng.tiles.get("Metal1")
    demand_edges = {}
    for k, (reg, w) in enumerate(sinks):
        node = ("sink", gname, k)
        d = current * w / wtot
        G.add_edge(node, T, capacity=d)
        demand_edges[node] = d
        r = kdb.Region(reg)
        per_tile = {}
        if m1 is not None:
            for p in ng.cont:
                c = p.bbox().center()
                if not r.interacting(kdb.Region(kdb.Box(c, c).enlarged(1, 1))).is_empty():
                    t = m1.at(c)
                    if t is not None:
                        per_tile.setdefault(t, []).append(p.bbox())
        for t, boxes in per_tile.items():
            e = Edge("cut", "Cont", len(boxes) * lim.cut["Cont"], len(boxes), boxes)
            ng.edges[(t, node)] = e
            G.add_edge(t, node, capacity=e.cap)
    res = GroupResult(net.name, gname, current, [(d.name, d.type, d.W) for d in devs], wtot, 0.0)
    # resistor bodies
    if gname == "res":
        for d in devs:
            jr = lim.res.get(d.type)
            if jr is not None:
                share = current * d.W / sum(x.W for x in devs)
                if share > jr * d.W * (1 + 1e-6):
                    res.res_over.append((d, d.W, share, jr * d.W))
    lifted = set()
    for _ in range(MAX_CUTS + 1):
        flow, (Sset, Tset) = nx.minimum_cut(G, S, T)
        res.flow = flow if not lifted else res.flow
        if flow >= current * (1 - 1e-6) or len(res.cuts) >= MAX_CUTS:
            break
        cut = []
        needed = 0.0
        for u in Sset:
            for v in G.successors(u):
                if v in Tset:
                    if v == T:
                        continue
                    key = (u, v) if (u, v) in ng.edges else (v, u)
                    e = ng.edges.get(key)
                    if e is not None:
                        cut.append((key, e))
        needed = current - sum(d for n, d in demand_edges.items() if n in Sset)
        cap = sum(e.cap for _, e in cut)
        if not cut and not res.cuts:
            res.no_path = current - flow
        if not cut or (res.cuts and cap > res.cuts[0].capacity * (1 + 1e-6) + EPS):
            break
        res.cuts.append(Cut([e for _, e in cut], needed, cap))
        for key, e in cut:
            lifted.add(key)
            for a, b in (key, key[::-1]):
                if G.has_edge(a, b):
                    G[a][b]["capacity"] = current * 10
    return res


def analyse(layout_or_path, cell=None, currents=None, netlist=None, table=TABLE, lef=None, op=None):
    """Run the deck; returns (rdb, [GroupResult]). `lef`: the cell's LEF for its pin ports (default <gds stem>.lef
    beside the layout file, if there is one; else the GDS .pin shapes and labels). `op`: an ngspice raw file of
    an operating point, for currents given as 'NET=i(VSRC)'."""
    items = []
    opv = read_op(op) if op is not None else None
    for spec in (currents.items() if isinstance(currents, dict) else (currents or ())):
        items.append(_parse_current(f"{spec[0]}={spec[1]}" if isinstance(spec, tuple) else spec, opv))
    # the same net twice would be checked twice on one graph: refuse
    if len({(n, o) for n, _, o in items}) != len(items):
        raise InputError("a net is given twice in --current")
    if not items:
        raise InputError("no --current NET=mA given")
    lim = limits(table)
    nl = _netlist.extract(layout_or_path, cell, netlist=netlist)
    dbu = nl.dbu
    macro = _lef_macro(lef, layout_or_path, nl.cell.name)
    db = new_db("density", nl.cell.name, "DC current density against the kit's process spec 2.15 (jmax.csv)")
    category(db, "over_limit", "a cross-section of metal, vias or contacts on the path from the pin to the devices "
             "carries less than the current that must cross it")
    category(db, "resistor_body", "a resistor body carries more than its width allows")
    category(db, "no_path", "part of the current finds no drawn conductor path from the pin to the devices")
    results = []
    for name, current, other in items:
        net = nl.net(name)
        if net is None:
            raise InputError(f"no net '{name}' in {nl.cell.name}")
        onet = None
        if other is not None:
            onet = nl.net(other)
            if onet is None:
                raise InputError(f"no net '{other}' in {nl.cell.name}")
        groups = _groups(nl, net, onet)
        if not groups:
            via = f" with the other end on {other}" if other else ""
            raise InputError(f"net {name}: no MOS source/drain or resistor terminal on it{via}")
        pins = _pins(nl, net, macro)
        if not pins:
            raise InputError(f"net {name}: no pin or label of the net on its metal in the top cell")
        extra = {m: [b for b in boxes] for m, boxes in pins.items()}
        ng = _NetGraph(net, lim, dbu, extra)
        for gname in ("nmos", "pmos", "res"):
            if gname not in groups:
                continue
            r = _check_group(nl, net, gname, groups[gname], current, lim, ng, pins)
            r.through = other
            results.append(r)
            for cut in r.cuts:
                _mark_cut(db, r, cut, lim, dbu)
            if r.no_path:
                add_marker(db, "no_path", [b.to_dtype(dbu) for bs in pins.values() for b in bs],
                           f"{name} ({r.group}): {r.no_path:.2f} mA of {current:g} mA find no drawn path from the pin "
                           f"to the {r.group} fingers")
            for d, w, share, limit in r.res_over:
                add_marker(db, "resistor_body", d.gates[0],
                           f"{name} ({r.group}): {d.type} {d.name} W {w:.2f} um carries {share:.3f} mA > limit "
                           f"{limit:.3f} mA ({lim.text(d.type)})")
    return db, results


def _mark_cut(db, r, cut, lim, dbu):
    by_layer = {}
    for e in cut.edges:
        by_layer.setdefault(e.layer, []).append(e)
    order = ["Cont"] + [x for pair in zip(METALS, VIAS + ("",)) for x in pair if x]
    summary = "; ".join(
        (f"{l} {sum(e.size for e in es):.2f} um wide (limit {sum(e.cap for e in es):.2f} mA)" if es[0].kind == "metal"
         else f"{l} {int(sum(e.size for e in es))} cut(s) (limit {sum(e.cap for e in es):.2f} mA)")
        for l, es in sorted(by_layer.items(), key=lambda kv: order.index(kv[0]) if kv[0] in order else 99))
    devs = ", ".join(sorted({t for _, t, _ in r.devices}))
    for layer, es in by_layer.items():
        shapes = []
        for e in es:
            for b in e.geom:
                d = b.to_dtype(dbu)
                if e.kind == "metal":     # a common edge: mark a 0.5 um band around it
                    h = 0.25
                    d = d.enlarged(h if d.width() == 0 else 0, h if d.height() == 0 else 0)
                shapes.append(d)
        size = sum(e.size for e in es)
        what = f"{size:.2f} um wide" if es[0].kind == "metal" else f"{int(size)} cut(s)"
        add_marker(db, "over_limit", shapes,
                   f"{r.net}{'@' + r.through if r.through else ''} -> {r.group} ({devs}, W {r.width:.1f} um): "
                   f"{layer} section {what}, limit "
                   f"{sum(e.cap for e in es):.2f} mA ({lim.text(layer)}); {cut.needed:.2f} mA must cross, the whole "
                   f"cut ({summary}) carries {cut.capacity:.2f} mA")


def check_density(layout_or_path, cell=None, currents=None, **kw):
    """Current-density check; returns a klayout.rdb.ReportDatabase (see module docstring)."""
    return analyse(layout_or_path, cell, currents, **kw)[0]


def format_report(results) -> str:
    lines = [f"{'net':12s} {'group':6s} {'I mA':>7s} {'W um':>8s} {'carried mA':>10s}  bottlenecks"]
    for r in results:
        b = " | ".join(f"{c.capacity:.2f} mA < {c.needed:.2f} mA: " +
                       ", ".join(sorted({e.layer for e in c.edges})) for c in r.cuts) or "-"
        if r.res_over:
            b += " | resistor body: " + ", ".join(f"{d.name} {s:.2f}>{l:.2f} mA" for d, _, s, l in r.res_over)
        name = r.net + ("@" + r.through if r.through else "")
        lines.append(f"{name[:12]:12s} {r.group:6s} {r.current:7.2f} {r.width:8.1f} {r.flow:10.2f}  {b}")
    return "\n".join(lines)


# ------------------------------------------------------------------------------------------------- CLI

def add_arguments(p):
    p.add_argument("file", help="GDS/OASIS layout")
    p.add_argument("--current", action="append", default=[], metavar="NET=mA|i(VSRC)[@OTHER]",
                   help="DC current of a labelled net in mA, or i(VSRC) from --op (repeatable); "
                        "@OTHER: only through the devices whose "
                        "other source/drain is on net OTHER (e.g. iovss=30@pad)")
    p.add_argument("--op", default=None, metavar="RAW",
                   help="ngspice raw file of an operating point (`op` + `write`): --current NET=i(VSRC) takes "
                        "|I(VSRC)| from it")
    p.add_argument("--cell", default=None, help="top cell (default: the single top cell)")
    p.add_argument("--lef", default=None, help="LEF with the cell's pin ports (default <stem>.lef beside the GDS)")
    p.add_argument("-o", "--output", default=None, help="marker database (default build/<stem>.density.lyrdb)")


def run(args) -> int:
    opv = read_op(args.op) if args.op else None
    for c in args.current:
        _parse_current(c, opv)
    out = output_path(args.output, args.file, "density")
    db, results = analyse(args.file, args.cell, args.current, lef=args.lef, op=args.op)
    print(format_report(results))
    save_db(db, out)
    bad = sum(1 for _ in db.each_item())
    print(f"density: {bad} finding(s), written to {out}")
    return 1 if bad else 0


def main(argv=None):
    import argparse
    ap = argparse.ArgumentParser(prog="python -m asdrvck.density",
                                 description="write the current-limit table from the kit's process spec")
    ap.add_argument("--table", required=True, help="output CSV (asdrvck/data/jmax.csv)")
    ap.add_argument("--pdf", default=None, help=f"process spec (default $PDK_ROOT/ihp-sg13g2/{SPEC_PDF})")
    a = ap.parse_args(argv)
    out = write_table(a.table, a.pdf)
    for r in read_table(out):
        print(f"{r['layer']:10s} {r['name']:10s} {r['value']:>5s} {r['unit']:7s} p.{r['page']}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
