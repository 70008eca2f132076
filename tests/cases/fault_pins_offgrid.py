"""Planted fault: the DN pin of lvds_tx moved half a Metal2 track off the grid (pins).

The LEF the build writes for lvds_tx (two pad slots, the driver core at x 40) has DN at x 59.66-60.34 (centre
60.00 = 125 x 0.48, on the tech LEF's Metal2 track grid). Here its RECT is moved by half the Metal2 pitch
(0.24 µm) to x 59.90-60.58, as when a pin box is drawn on the gate column's centre instead of the track.
"""
from __future__ import annotations

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
import fault_common as fc  # noqa: E402

CELL, DECK = "lvds_tx", "pins"
TITLE = "LEF pin DN moved half a Metal2 track (0.24 µm) off the grid"
PIN = "DN"
SHIFT = 0.24                                 # half the tech LEF Metal2 PITCH 0.48
# a 1 µm pin holds two whole tracks, so the deck files it as off_track_wide (a finding all the same)
EXPECT = {"category": "off_track_wide", "at": (60.24, 179.0), "words": ["pin DN", "0.240 um off"]}


def derive(clean, out):
    text, _ = fc.move_lef_pin(Path(clean["lef"]).read_text(), PIN, lambda x1, y1, x2, y2: (x1 + SHIFT, y1, x2 + SHIFT, y2))
    return fc.write_text(text, Path(out) / f"{CELL}_pins_offgrid.lef")


def deck_args(path):
    return [path, "--grid", "m1m2"]


if __name__ == "__main__":
    fc.cli_main(sys.modules[__name__])
