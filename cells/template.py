"""The pad-pitch cell template: every asdrvck cell is built on it.

All numbers are read from the kit when this module is imported:
- cell width and height: SIZE of the kit's signal pad (sg13g2_io.lef), so our cells sit in the pad ring;
- Metal1/Metal2 pin tracks: PITCH/OFFSET/WIDTH/DIRECTION from the kit's tech LEF (sg13g2_tech.lef);
- supply straps: the y-bands of the pad's iovdd/iovss/vdd/vss rails on the thick metals (pad LEF), so a cell of
  ours abuts a kit pad and the rings continue on Metal4…TopMetal2;
- Metal3 rails: the pads run Metal3 rails too (M3_RAILS, same names and heights as the pad LEF). Full-width Metal3
  bands would cover 7–178 µm of the 180 µm height and leave no Metal3 for in-cell routing, so ours are edge rails
  (EDGE_M3): Metal3 at the kit heights from each cell edge to EDGE_M3_DEPTH inside, tied to the net's Metal4 band
  by Via3. A kit pad or filler beside our cell sees its Metal3 rails continue into the same net.
- bias straps: TopMetal2, one per bias net and cell, in the gaps between the supply bands (so they can drop to the
  devices), stopping short of the cell edge so bias never rides a shared rail.
"""
from __future__ import annotations

from asdrvck import tech

REFERENCE_PAD = "sg13g2_IOPadOut4mA"        # a signal pad: 80 x 180 um in the kit LEF

# kit pad rail name -> our supply net name
SUPPLY_NETS = {"iovdd": "VDDIO", "iovss": "VSSIO", "vdd": "VDD", "vss": "VSS"}
SUPPLY_USE = {"VDDIO": "POWER", "VDD": "POWER", "VSSIO": "GROUND", "VSS": "GROUND"}
VDD33, VDD12 = "VDDIO", "VDD"
RAIL_LAYERS = ("Metal4", "Metal5", "TopMetal1", "TopMetal2")
PIN_LAYERS = ("Metal1", "Metal2")

_pad = tech.pad_lef().macros[REFERENCE_PAD]
WIDTH, HEIGHT = _pad.size


class Track:
    def __init__(self, lef_layer):
        self.layer = lef_layer.name
        self.direction = lef_layer.direction      # HORIZONTAL: tracks are y lines; VERTICAL: x lines
        self.pitch = lef_layer.pitch
        self.offset = lef_layer.offset
        self.width = lef_layer.width

    def at(self, k: int) -> float:
        return round(self.offset + k * self.pitch, 4)

    def nearest(self, coord: float) -> float:
        return self.at(round((coord - self.offset) / self.pitch))

    def __repr__(self):
        return f"Track({self.layer} {self.direction} pitch={self.pitch} offset={self.offset} width={self.width})"


TRACKS = {name: Track(tech.tech_lef().layers[name]) for name in PIN_LAYERS}


def _rails():
    """{net: {layer: [(y1, y2), ...]}} from the reference pad's supply pins."""
    out = {}
    for padnet, net in SUPPLY_NETS.items():
        bands = {}
        for layer, x1, y1, x2, y2 in _pad.pins[padnet].rects:
            if layer in RAIL_LAYERS and x1 <= 0 and x2 >= WIDTH:
                bands.setdefault(layer, []).append((y1, y2))
        out[net] = {k: sorted(v) for k, v in bands.items()}
    return out


RAILS = _rails()


def _m3_rails():
    """{net: [(y1, y2), ...]} of the reference pad's full-width Metal3 supply bands."""
    out = {}
    for padnet, net in SUPPLY_NETS.items():
        out[net] = sorted((y1, y2) for layer, x1, y1, x2, y2 in _pad.pins[padnet].rects
                          if layer == "Metal3" and x1 <= 0 and x2 >= WIDTH)
    return out


M3_RAILS = _m3_rails()

# Metal3 columns that join a net's separate rail bands inside the cell (the pads join them elsewhere), one at
# each side so the template stays mirror-symmetric about the cell's centre line. 1 um from the edge: wide-metal
# spacing (Mn.f, 0.6 um) to a neighbour's solid Metal3 rails. In-cell Metal3 keeps out of x < SUPPLY_COLUMN_KEEPOUT
# (and its mirror) over the height of the bands.
SUPPLY_COLUMNS = {"VSSIO": [(0.8, 2.3), (WIDTH - 2.3, WIDTH - 0.8)],
                  "VDDIO": [(3.1, 4.6), (WIDTH - 4.6, WIDTH - 3.1)]}
# in-cell Metal3 stays this far inside the cell edges: the Metal3 edge rails (EDGE_M3, below) are wide metal, so
# the kit's wide-metal spacing Mn.f applies to them (Mn.e, 0.24 um, was enough for the old 1.5 um columns)
SUPPLY_COLUMN_KEEPOUT = 4.6 + tech.rule("Mn_f")

# ---- Metal3 edge rails (left edge; the right edge is the mirror image about the cell centre line)
EDGE_M3_DEPTH = SUPPLY_COLUMNS["VDDIO"][0][1]         # 4.6 um: the in-cell keepout above still holds
_INNER = SUPPLY_COLUMNS["VSSIO"][0][1]                # 2.3 um: the outer column's inner edge


def _edge_m3():
    """{net: [(layer, x1, y1, x2, y2), ...]} of the Metal3 edge rails at the left edge, with what ties each to
    its net: Via3 wherever the Metal3 overlaps the net's Metal4 band (EDGE_VIA3 lists those boxes).

    - VDDIO: one Metal3 rect x 0..DEPTH' over both its bands (the 2 um gap between them filled), where DEPTH' is
      the outer column edge; VSSIO: its bands 7–60 and 126–134 from x 0 to EDGE_M3_DEPTH, joined by a column
      beside the VDDIO rect (Mn.f wide spacing between them) — the old supply columns, now the rails' own.
    - VDD and VSS swap between Metal3 (vdd 160–178, vss 140–158) and Metal4 (vdd 140–155.8, vss 162.2–178) in the
      kit pad; the kit leaves Metal4 free in 155.8–162.2. VSS: Metal3 x 0..inner, y 140–158, up through Via3 into
      a Metal4 tab x 0..inner in that gap, joined to the vss Metal4 band. VDD: Metal3 x 0..DEPTH, y 160–178, and
      a column beside the VSS rect (Mn.f) down to 140 onto the vdd Metal4 band."""
    sp = tech.rule("Mn_f")
    m3, m4 = M3_RAILS, RAILS
    outer = _INNER + sp                                 # inner edge of the outer (left) rects + spacing
    d = EDGE_M3_DEPTH
    if not (len(m3["VDDIO"]) == 2 and m3["VDDIO"] == m4["VDDIO"]["Metal4"] and m3["VSSIO"] == m4["VSSIO"]["Metal4"]
            and len(m3["VSSIO"]) == 3 and m3["VSSIO"][1][1] < m3["VDDIO"][0][0]
            and m3["VDDIO"][1][1] < m3["VSSIO"][2][0]):
        raise tech.KitError("the kit pad's iovss/iovdd Metal3 bands are not where cells/template.py expects them")
    (vss3,), (vdd3,) = m3["VSS"], m3["VDD"]
    (vss4,), (vdd4,) = m4["VSS"]["Metal4"], m4["VDD"]["Metal4"]
    if not (vss3[0] == vdd4[0] and vss3[1] < vdd3[0] and vdd4[1] + sp < vss3[1] and vss4[0] > vss3[1] + 0.5):
        raise tech.KitError("the kit pad's vdd/vss Metal3/Metal4 swap is not where cells/template.py expects it")
    vi, vo = m3["VSSIO"], m3["VDDIO"]
    return {
        "VDDIO": [("Metal3", 0.0, vo[0][0], _INNER, vo[1][1])],
        "VSSIO": [("Metal3", 0.0, vi[0][0], d, vi[1][1]), ("Metal3", 0.0, vi[2][0], d, vi[2][1]),
                  ("Metal3", outer, vi[1][1], d, vi[2][0])],
        "VSS": [("Metal3", 0.0, vss3[0], _INNER, vss3[1]),
                ("Metal4", 0.0, round(vdd4[1] + sp, 3), _INNER, vss4[0])],
        "VDD": [("Metal3", 0.0, vdd3[0], d, vdd3[1]), ("Metal3", outer, vdd4[0], d, vdd3[0])],
    }


EDGE_M3 = _edge_m3()


def edge_m3_via3():
    """[(net, x1, y1, x2, y2)] left-edge boxes where an edge rail's Metal3 meets the net's Metal4 (Via3 there)."""
    out = []
    for net, rects in EDGE_M3.items():
        m4 = [(0.0, y1, WIDTH, y2) for (y1, y2) in RAILS[net]["Metal4"]]
        m4 += [(x1, y1, x2, y2) for (layer, x1, y1, x2, y2) in rects if layer == "Metal4"]
        for layer, x1, y1, x2, y2 in rects:
            if layer != "Metal3":
                continue
            for a1, b1, a2, b2 in m4:
                box = (max(x1, a1), max(y1, b1), min(x2, a2), min(y2, b2))
                if box[2] - box[0] > 0.5 and box[3] - box[1] > 0.5:
                    out.append((net,) + box)
    return out

# ---- pad-ring IO cells (cells that declare PAD_NETS = {net: "INPUT"|"OUTPUT"|"INOUT"})
# LEF: CLASS PAD <dir>, SITE and SYMMETRY as the kit's signal pads (sg13g2_io.lef: IOPadOut4mA "CLASS PAD OUTPUT ;
# SYMMETRY X Y R90 ; SITE sg13g2_ioSite ;"); one `pad` pin per pad-facing net, in its own 80 um slot, where the kit
# pad has it: PAD_PIN, read from the reference pad's `pad` pin (x 5-75, y 0-3, Metal2...TopMetal2).
SITE = "sg13g2_ioSite"
PAD_SYMMETRY = "X Y R90"


def _pad_pin():
    rects = [r for r in _pad.pins["pad"].rects]
    layers = sorted({r[0] for r in rects}, key=lambda n: ("Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1",
                                                          "TopMetal2").index(n))
    boxes = {(x1, y1, x2, y2) for _, x1, y1, x2, y2 in rects}
    if len(boxes) != 1:
        raise tech.KitError(f"{REFERENCE_PAD}'s pad pin is not one box on every layer: {sorted(boxes)}")
    return layers, boxes.pop()


PAD_PIN_LAYERS, PAD_PIN_BOX = _pad_pin()

BIAS_LAYER = "TopMetal2"
# inset from the cell edge: the kit's TopMetal2 spacing (TM2.b) to a neighbour's strap
BIAS_EDGE_INSET = tech.rule("TM2_b")


def _bias_slots():
    """y-centres of the bias straps: the middle of each gap between the supply bands (all nets, all rail layers)
    that is tall enough to drop a strap down through TopVia2 onto a TopMetal1 landing pad spaced TM1.b from the
    TopMetal1 rails. Straps in these gaps reach the devices below without touching a supply strap."""
    landing = tech.rule("TV2_a") + 2 * tech.rule("TV2_c")
    need = landing + 2 * tech.rule("TM1_b")
    bands = sorted((y1, y2) for net in RAILS.values() for ys in net.values() for (y1, y2) in ys)
    slots, y = [], 0.0
    for y1, y2 in bands + [(HEIGHT, HEIGHT)]:
        if y1 - y >= need:
            slots.append(round((y + y1) / 2, 3))
        y = max(y, y2)
    return slots


BIAS_SLOTS = _bias_slots()
BIAS_WIDTH = max(tech.rule("TM2_a"), tech.rule("TV2_a") + 2 * tech.rule("TV2_d"))


def bias_strap(index: int):
    """(x1, y1, x2, y2) of bias strap slot `index` on TopMetal2. It stops BIAS_EDGE_INSET short of both cell
    edges, so a bias net never continues into the neighbour: bias never rides a shared rail.

    A slot closer than the kit's TM2.bR (5 um) to a wide TopMetal2 supply band (wider than TM2_bR_w) would break
    that rule over a parallel run longer than TM2_bR_cr (50 um): there the strap is TM2_bR_cr - 2 um long,
    centred on the cell."""
    if not 0 <= index < len(BIAS_SLOTS):
        raise ValueError(f"bias slot {index} does not exist (the template has {len(BIAS_SLOTS)})")
    y = BIAS_SLOTS[index]
    y1, y2 = y - BIAS_WIDTH / 2, y + BIAS_WIDTH / 2
    x1, x2 = BIAS_EDGE_INSET, WIDTH - BIAS_EDGE_INSET
    wide = [(a, b) for bands in RAILS.values() for (a, b) in bands.get(BIAS_LAYER, ())
            if b - a > tech.rule("TM2_bR_w")]
    if any(y1 - b < tech.rule("TM2_bR") and a - y2 < tech.rule("TM2_bR") for a, b in wide):
        half = (tech.rule("TM2_bR_cr") - 2.0) / 2
        x1, x2 = WIDTH / 2 - half, WIDTH / 2 + half
    return (x1, y1, x2, y2)


def m2_track_x(x: float) -> float:
    """Centre of the Metal2 pin track nearest x."""
    return TRACKS["Metal2"].nearest(x)


def m1_track_y(y: float) -> float:
    return TRACKS["Metal1"].nearest(y)


# ---- guard rings at the kit pads' heights (issue 8 s1): the kit pads and fillers carry Activ/Metal1 tap rings
# that continue by abutment (p+ taps in pSD, n+ taps in NWell reaching NW.e1 = 0.62 um past the pad edge). They are
# read here from the reference pad's GDS: every Activ and Metal1 shape touching its x = 0 edge, typed n (under
# NWell) or p (under pSD). Each cell edge gets a strip of each ring (Cell.rails): Metal1 from the edge EDGE_RING_W
# inwards at the pad's Metal1 heights, Activ at the pad's Activ heights inset NW.e1 from the edge (so a cell on its
# own keeps the kit's thick-oxide well/implant enclosures inside its boundary), NWell / pSD around it by NW.e1 /
# pSD.c. Abutted to a kit pad or filler, its ring runs on into the strip on Metal1 (and NWell); between two of our
# cells the two strips merge.
EDGE_RING_INSET = tech.rule("NW_e1")
EDGE_RING_ACTIV = 1.0                                 # Activ strip width
EDGE_RING_W = EDGE_RING_INSET + EDGE_RING_ACTIV       # Metal1 strip width from the edge


def _edge_rings():
    """[(kind 'n'|'p', (activ y1, y2), (metal1 y1, y2))] of the reference pad's rings at its x = 0 edge."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(tech.kit_path(tech.PAD_GDS)))
    cell = ly.cell(REFERENCE_PAD)

    def region(name):
        li = ly.find_layer(*tech.layer(name))
        return kdb.Region(cell.begin_shapes_rec(li)).merged() if li is not None else kdb.Region()

    # the shapes' parts in a thin strip inside the edge (a ring polygon's own bbox may span the whole pad)
    edge = kdb.Region(kdb.Box(0, 0, int(round(0.1 / ly.dbu)), int(round(HEIGHT / ly.dbu))))
    act, m1, nw, psd = (region(n) for n in ("Activ", "Metal1", "NWell", "pSD"))
    act, m1 = (act & edge).merged(), (m1 & edge).merged()
    out = []
    for p in act.each():
        b = p.bbox()
        kind = "n" if not nw.interacting(kdb.Region(b)).is_empty() else "p"
        if kind == "p" and psd.interacting(kdb.Region(b)).is_empty():
            raise tech.KitError(f"{REFERENCE_PAD}: edge Activ at y {b.bottom * ly.dbu:g} is in neither NWell nor pSD")
        m = [q.bbox() for q in m1.each() if q.bbox().bottom <= b.top and q.bbox().top >= b.bottom]
        if len(m) != 1:
            raise tech.KitError(f"{REFERENCE_PAD}: no single Metal1 ring over the edge Activ at y {b.bottom * ly.dbu:g}")
        out.append((kind, (round(b.bottom * ly.dbu, 3), round(b.top * ly.dbu, 3)),
                    (round(m[0].bottom * ly.dbu, 3), round(m[0].top * ly.dbu, 3))))
    return sorted(out, key=lambda r: r[1])


EDGE_RINGS = _edge_rings()
