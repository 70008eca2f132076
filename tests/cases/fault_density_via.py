"""Planted fault: hyb_isrc's Via2 array from the X trunk (Metal2) to the X drain strap (Metal3) cut to one via
(density).

I_A = 25 mA (paper 000 eq. 9, cells/hyb_isrc.py) leaves the cell at X on a 12.6 µm Metal2 trunk; the trunk meets
the switch MX's Metal3 drain strap on one Via2 array (513 cuts, x 4.7-13.9, y 47.8-60.7). Here all but one cut
of that array are removed, as when an array is replaced by a single via: 0.4 mA per cut (asdrvck/data/jmax.csv,
spec p.16) against 25 mA.
"""
from __future__ import annotations

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
import klayout.db as kdb  # noqa: E402

import fault_common as fc  # noqa: E402

CELL, DECK = "hyb_isrc", "density"
TITLE = "hyb_isrc X trunk-to-strap Via2 array (513 cuts) cut to one via (25 mA)"
ARRAY = kdb.DBox(4.7, 47.7, 13.95, 60.8)
CURRENT = "X=25"
EXPECT = {"category": "over_limit", "at": None, "words": ["X -> nmos", "Via2", "1 cut(s)", "25.00 mA must cross"]}


def derive(clean, out):
    ly = fc.read(clean["gds"])
    top = ly.cell(CELL)
    row = sorted((s for s in top.shapes(fc.li(ly, "Via2")).each()
                  if ARRAY.contains(s.dbbox().p1) and ARRAY.contains(s.dbbox().p2)),
                 key=lambda s: (s.dbbox().bottom, s.dbbox().left))
    assert len(row) > 100, f"{CELL}: expected the X Via2 array in {ARRAY}, found {len(row)} cuts"
    kept = row[len(row) // 2]
    c = kept.dbbox().center()
    for s in row:
        if s != kept:
            s.delete()
    EXPECT["at"] = (round(c.x, 3), round(c.y, 3))
    path = fc.write(ly, Path(out) / f"{CELL}_density_via.gds")
    # the cell's LEF beside the copy: the deck takes the pin ports from <stem>.lef (the pins are unchanged)
    path.with_suffix(".lef").write_text(Path(clean["lef"]).read_text())
    return path


def deck_args(path):
    return [path, "--current", CURRENT]


if __name__ == "__main__":
    fc.cli_main(sys.modules[__name__])
