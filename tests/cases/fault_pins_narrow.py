"""Planted fault: the A pin of the row level shifter ls_up drawn narrower than a Metal2 track (pins).

The LEF the build writes for ls_up has A at x 2.29-2.51 (0.22 um across, centre 2.40 = 5 x 0.48, on the Metal2
track grid). Here its RECT keeps the centre but is 0.16 um across, Metal1's minimum width: the mistake of drawing a
Metal2 pin box with the Metal1 rule. A router's 0.20 um Metal2 wire (tech LEF WIDTH) then overhangs the pin.
"""
from __future__ import annotations

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
import fault_common as fc  # noqa: E402

CELL, DECK = "ls_up", "pins"
TITLE = "LEF pin A drawn 0.16 um across (Metal1's minimum width) on Metal2, whose track width is 0.20 um"
PIN = "A"
WIDTH = 0.16
EXPECT = {"category": "too_narrow", "at": (2.40, 2.35), "words": ["pin A", "0.160 um across"]}


def derive(clean, out):
    def narrow(x1, y1, x2, y2):
        xc = (x1 + x2) / 2
        return xc - WIDTH / 2, y1, xc + WIDTH / 2, y2
    text, _ = fc.move_lef_pin(Path(clean["lef"]).read_text(), PIN, narrow)
    return fc.write_text(text, Path(out) / f"{CELL}_pins_narrow.lef")


def deck_args(path):
    return [path, "--grid", "m1m2"]


if __name__ == "__main__":
    fc.cli_main(sys.modules[__name__])
