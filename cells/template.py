"""The pad-pitch cell template: every asdrvck cell is built on it.

All numbers are read from the kit when this module is imported:
- cell width and height: SIZE of the kit's signal pad (sg13g2_io.lef), so our cells sit in the pad ring;
- Metal1/Metal2 pin tracks: PITCH/OFFSET/WIDTH/DIRECTION from the kit's tech LEF (sg13g2_tech.lef);
- supply straps: the y-bands of the pad's iovdd/iovss/vdd/vss rails on the thick metals (pad LEF), so a cell of
  ours abuts a kit pad and the rings continue. Metal3 is left to in-cell routing (the pads also run rails on
  Metal3; ours start at Metal4 — "Metal3–Metal5 where needed"), the ring continues on Metal4…TopMetal2;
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

# Metal3 columns that join a net's separate rail bands inside the cell (the pads join them elsewhere), one at
# each side so the template stays mirror-symmetric about the cell's centre line. 1 um from the edge: wide-metal
# spacing (Mn.f, 0.6 um) to a neighbour's solid Metal3 rails. In-cell Metal3 keeps out of x < SUPPLY_COLUMN_KEEPOUT
# (and its mirror) over the height of the bands.
SUPPLY_COLUMNS = {"VSSIO": [(0.8, 2.3), (WIDTH - 2.3, WIDTH - 0.8)],
                  "VDDIO": [(3.1, 4.6), (WIDTH - 4.6, WIDTH - 3.1)]}
SUPPLY_COLUMN_KEEPOUT = 4.6 + tech.rule("Mn_e")     # in-cell Metal3 stays this far inside the cell edges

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
