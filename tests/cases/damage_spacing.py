"""Damage: a spacing cut below the rule (issue 9 section 2) -> kit DRC (run_drc.py --no_density) reports the
Metal1/Metal2 space rule (M1.b / M2.b) at that place.

Rule (site): the cell's own Metal1 then Metal2 boxes (top-cell shapes); for each, the nearest other metal of the
same layer to its right within 3 um, over the box's full height; a box whose gap to it is at least 0.3 um has its
right edge moved to 0.1 um from that neighbour. The first such box by layer, then lowest, then leftmost.
The rule values are the kit's (asdrvck.tech.rule('M1_b'), 'M2_b'), read from its DRC deck.
`python tests/cases/damage_spacing.py CELL [BUILD_DIR [OUT_DIR]]` writes the damaged GDS.
"""
from __future__ import annotations

import sys
from pathlib import Path

import klayout.db as kdb

sys.path.insert(0, str(Path(__file__).parent))
import damage_common as dc  # noqa: E402

NAME = "spacing_cut"
CHECK = "kit DRC (asdrvck.signoff.run_drc, --no_density): M1.b / M2.b marker at the cut"
RULES = {"Metal1": "M1.b", "Metal2": "M2.b"}
LEFT_GAP = 0.1    # um, the damaged space
MIN_GAP = 0.3     # um, the clean gap must be at least this (a real move)
LOOK = 3.0        # um


def site(clean, cell):
    ly, top = dc.open_cell(clean, cell)
    bnd = dc.boundary(ly, top)
    look, left_gap, min_gap = (int(round(v / dc.DBU)) for v in (LOOK, LEFT_GAP, MIN_GAP))
    for layer in ("Metal1", "Metal2"):
        full = dc.region(ly, top, layer)
        for b in dc.own_boxes(ly, top, layer):
            if b.height() < 2 * left_gap:
                continue
            own = full.interacting(kdb.Region(b))
            strip = kdb.Box(b.right, b.bottom, min(b.right + look, bnd.right), b.top)
            if strip.width() <= 0:
                continue
            near = ((full - own) & kdb.Region(strip))
            if near.is_empty():
                continue
            x = near.bbox().left
            if x - b.right < min_gap:
                continue
            # nothing else of the layer in the widened strip but the neighbour
            ext = kdb.Box(b.right, b.bottom, x - left_gap, b.top)
            if not ((full - own) & kdb.Region(ext.enlarged(kdb.Vector(0, 0)))).is_empty():
                continue
            gap = kdb.Box(x - left_gap, b.bottom, x, b.top)
            return {"layer": layer, "rule": RULES[layer], "box": b.to_dtype(dc.DBU), "ext": ext,
                    "gap": gap.to_dtype(dc.DBU),
                    "what": f"{layer} box {b.to_dtype(dc.DBU)} right edge moved from {(x - b.right) * dc.DBU:.3f} "
                            f"to {LEFT_GAP} um from its neighbour at x = {x * dc.DBU:.3f}"}
    return None


def derive(clean, cell, out, s):
    ly, top = dc.open_cell(clean, cell)
    top.shapes(dc.li(ly, s["layer"])).insert(s["ext"])
    return dc.write(ly, Path(out) / f"{cell}_{NAME}.gds")


if __name__ == "__main__":
    dc.cli_main(sys.modules[__name__])
