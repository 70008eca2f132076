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
from fault_pins_offgrid import pin_block  # noqa: E402

import re  # noqa: E402

CELL, DECK = "ls_up", "pins"
TITLE = "LEF pin A drawn 0.16 um across (Metal1's minimum width) on Metal2, whose track width is 0.20 um"
PIN = "A"
WIDTH = 0.16
EXPECT = {"category": "too_narrow", "at": (2.40, 2.35), "words": ["pin A", "0.160 um across"]}


def derive(clean, out):
    text = Path(clean["lef"]).read_text()
    m = pin_block(text, PIN)
    rects = re.findall(r"RECT ([\d.]+) ([\d.]+) ([\d.]+) ([\d.]+) ;", m.group(0))
    assert len(rects) == 1, f"PIN {PIN}: expected one RECT"
    x1, y1, x2, y2 = map(float, rects[0])
    xc = (x1 + x2) / 2
    new = m.group(0).replace(" ".join(rects[0]), f"{xc - WIDTH / 2:.3f} {y1:.3f} {xc + WIDTH / 2:.3f} {y2:.3f}")
    path = Path(out) / f"{CELL}_pins_narrow.lef"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text[:m.start()] + new + text[m.end():])
    return path


def deck_args(path):
    return [path, "--grid", "m1m2"]


if __name__ == "__main__":
    fc.cli_main(sys.modules[__name__])
