"""Small two-domain layout (test input for `asdrvck domains`), drawn at test time with kit layers.

Rails (Metal2, horizontal, labelled on Metal2.text): VSS, VDD (1.2 V), VDDIO (3.3 V), OUT, X, and an
unlabelled rail Y. Each device is one finger, its source/drain Metal1 strips run down across the rails
with a Via1 on the rail they belong to.

  P1  sg13_hv_pmos  VDDIO -> OUT          (3.3 V output stage)
  N1  sg13_hv_nmos  OUT -> VSS
  C   nmos on OUT -> VSS                  hv normally; sg13_lv_nmos with variant 'lv_on_out'
  P2  sg13_lv_pmos  VDD -> X              (1.2 V inverter, must not be flagged)
  N2  sg13_lv_nmos  X -> VSS
  N3  sg13_hv_nmos  VDDIO -> Y            Y is reached from both supplies: domain_crossing (info)
  N4  sg13_hv_nmos  VDD -> Y
  R1  rppd          VDDIO -> Z (gate pad of N5)
  N5  nmos X -> VSS, gate Z               hv normally; lv with variant 'lv_gate_via_rppd'

    python domains_outstage.py OUT.gds [clean|lv_on_out|lv_gate_via_rppd]
"""
from __future__ import annotations

import sys

from sym_draw import Drawer

W = 2.0
RAILS = {"VSS": -1.0, "VDD": -2.0, "VDDIO": -3.0, "OUT": -4.0, "X": -5.0, "Y": -6.0}
COL = 3.0  # column pitch
X_LEFT, X_RIGHT = -1.0, 9 * COL + 1.0

# name: (column, p-type, hv, L, source rail, drain rail, gate label)
DEVICES = {
    "P1": (0, True, True, 0.45, "VDDIO", "OUT", "pg"),
    "N1": (1, False, True, 0.45, "VSS", "OUT", "ng"),
    "C": (2, False, True, 0.45, "VSS", "OUT", "ng2"),
    "P2": (3, True, False, 0.13, "VDD", "X", "a"),
    "N2": (4, False, False, 0.13, "VSS", "X", "a"),
    "N3": (5, False, True, 0.45, "VDDIO", "Y", "en"),
    "N4": (6, False, True, 0.45, "VDD", "Y", "en"),
    "N5": (8, False, True, 0.45, "VSS", "X", None),
}
SD = 0.5


def device_box(name, variant="clean"):
    """Activ box (x1, y1, x2, y2) of a device, as drawn for `variant`."""
    col, p, hv, L, *_ = _params(name, variant)
    x0 = col * COL
    return (x0, 0.0, x0 + 2 * SD + L, W)


def _params(name, variant):
    col, p, hv, L, s, d, g = DEVICES[name]
    if (variant == "lv_on_out" and name == "C") or (variant == "lv_gate_via_rppd" and name == "N5"):
        hv, L = False, 0.13
    return col, p, hv, L, s, d, g


def make(path, variant="clean"):
    if variant not in ("clean", "lv_on_out", "lv_gate_via_rppd"):
        raise ValueError(variant)
    dr = Drawer("outstage")
    low = min(RAILS.values()) - 0.5
    for rail, y in RAILS.items():
        dr.box("Metal2", X_LEFT, y - 0.2, X_RIGHT, y + 0.2)
        if rail != "Y":
            dr.label("Metal2", rail, X_LEFT + 0.3, y)
    pads = {}
    for name in DEVICES:
        col, p, hv, L, s, d, g = _params(name, variant)
        x0 = col * COL
        m = dr.mos(x0, 0.0, W, L, nf=1, p=p, hv=hv, sd=SD, strip_down=-low)
        for (a, b), rail in zip(m["sd"], (s, d)):
            dr.via1((a + b) / 2, RAILS[rail])
        if g:
            dr.label("Metal1", g, m["gate_x"], m["gate_y"])
        pads[name] = m
    # rppd from VDDIO to the gate pad of N5 (column 7)
    xr = 7 * COL
    lo, hi = dr.rppd(xr, 0.0, 0.5, 1.5)
    dr.box("Metal1", xr, RAILS["VDDIO"] - 0.25, xr + 0.5, lo.top)
    dr.via1(xr + 0.25, RAILS["VDDIO"])
    pad = pads["N5"]["pad"]
    dr.box("Metal1", xr, hi.bottom + 0.2, pad.right, pad.top)
    return dr.save(path)


if __name__ == "__main__":
    make(sys.argv[1], *(sys.argv[2:3] or ["clean"]))
