"""The pad-pitch cell template: every asdrvck cell is built on it.

All numbers are read from the kit when this module is imported:
- cell width and height: SIZE of the kit's signal pad (sg13g2_io.lef), so our cells sit in the pad ring;
- Metal1/Metal2 pin tracks: PITCH/OFFSET/WIDTH/DIRECTION from the kit's tech LEF (sg13g2_tech.lef);
- supply straps: the y-bands of the pad's iovdd/iovss/vdd/vss rails on the thick metals (pad LEF), so a cell of
  ours abuts a kit pad and the rings continue. Metal3 is left to in-cell routing (the pads also run rails on
  Metal3; ours start at Metal4 — "Metal3–Metal5 where needed"), the ring continues on Metal4…TopMetal2;
- bias straps: TopMetal2 tracks in the band above the pads' TopMetal2 obstruction, one strap per bias net and
  cell, stopping short of the cell edge so bias never rides a shared rail.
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


TRACKS = {name: Track(tech.tech_lef().layers[name]) for name in PIN_LAYERS + ("TopMetal2",)}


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

# Metal3 columns that join a net's separate rail bands inside the cell (the pads join them elsewhere).
# 1 um from the edge: wide-metal spacing (Mn.f, 0.6 um) to a neighbour's solid Metal3 rails.
SUPPLY_COLUMNS = {"VSSIO": (1.0, 3.0), "VDDIO": (WIDTH - 3.0, WIDTH - 1.0),
                  "VDD": (WIDTH - 3.0, WIDTH - 1.0), "VSS": (1.0, 3.0)}

# The pads obstruct TopMetal2 up to this height; above it the band is free for our bias straps.
_tm2_obs_top = max(y2 for layer, x1, y1, x2, y2 in _pad.obs if layer == "TopMetal2")
BIAS_LAYER = "TopMetal2"
# inset from the cell edge: the kit's TopMetal2 spacing (TM2.b) to a neighbour's strap
BIAS_EDGE_INSET = tech.rule("TM2_b")


def bias_strap(index: int, width_tracks: int = 1):
    """(x1, y1, x2, y2) of bias strap number `index` (0 = lowest) on TopMetal2 above the pads' obstruction."""
    tr = TRACKS["TopMetal2"]
    k0 = int(-(-(_tm2_obs_top + tech.rule("TM2_b") + tr.width / 2 - tr.offset) // tr.pitch))
    y = tr.at(k0 + 2 * index)
    half = tr.width * width_tracks / 2
    if y + half > HEIGHT - tech.rule("TM2_b"):
        raise ValueError(f"bias strap {index} does not fit below the cell top")
    return (BIAS_EDGE_INSET, y - half, WIDTH - BIAS_EDGE_INSET, y + half)


def m2_track_x(x: float) -> float:
    """Centre of the Metal2 pin track nearest x."""
    return TRACKS["Metal2"].nearest(x)


def m1_track_y(y: float) -> float:
    return TRACKS["Metal1"].nearest(y)
