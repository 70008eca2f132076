"""Planted fault: a Metal2 finger strap of hyb_isrc widened on the left half only (sym).

hyb_isrc (the hybrid driver's switched current source) is mirror-symmetric about x = 40 um. Its left switch has
Metal2 straps 0.2 um wide on every source/drain finger (x 15.9 ... 32.7, y 41.4 ... 53.1). Here the first strap is
widened to 0.4 um (a 0.2 um Metal2 box added on its right), as when a current-density fix is made on one half and
not mirrored: the two halves then see different resistance and capacitance, and the deck marks the extra metal.
"""
from __future__ import annotations

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
import klayout.db as kdb  # noqa: E402

import fault_common as fc  # noqa: E402

CELL, DECK = "hyb_isrc", "sym"
TITLE = "a Metal2 finger strap of the left switch widened from 0.2 to 0.4 um on that half only"
STRAP = kdb.DBox(15.9, 41.385, 16.1, 53.115)          # the clean strap, top-cell coordinates
EXTRA = kdb.DBox(16.1, 41.385, 16.3, 53.115)          # the widening
EXPECT = {"category": "wiring_asymmetry", "at": (16.2, 47.25), "words": ["Metal2"]}


def derive(clean, out):
    ly = fc.read(clean["gds"])
    top = ly.cell(CELL)
    fc.find_top_shape(ly, top, "Metal2", STRAP)        # raises if the strap moved: update STRAP
    # the widening must stay clear of the next strap (0.63 um away) and of anything else on Metal2
    clear = kdb.DBox(EXTRA.left + 0.01, EXTRA.bottom, EXTRA.right + 0.2, EXTRA.top)
    if not fc.free(ly, top, clear, layers=("Metal2",)):
        raise RuntimeError(f"{CELL}: Metal2 right of the strap is no longer free")
    fc.box(ly, top, "Metal2", EXTRA)
    return fc.write(ly, Path(out) / f"{CELL}_sym_strap.gds")


def deck_args(path):
    return [path, "--axis", "y"]


if __name__ == "__main__":
    fc.cli_main(sys.modules[__name__])
