"""Planted fault: true/complement swapped on one side of lvds_tx (sym).

In lvds_tx each half's PMOS and NMOS switch share one gate column (Metal2, x = 20 for DN, x = 60 for DP in the driver
core lvds_tx_core, which lvds_tx places at x 40). Here
the left NMOS switch MNP is cut off its DN column (a 1 µm gap between the NMOS and the PMOS row) and wired to
the DP column by a Metal3 bar with two Via2 cuts at each end: MNP is now driven by DP, the complement, while
MPP above it still gets DN. Electrically a crowbar: MPP and MNP now switch together.
"""
from __future__ import annotations

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
import klayout.db as kdb  # noqa: E402

import fault_common as fc  # noqa: E402

CELL, DECK = "lvds_tx", "sym"
TITLE = "true/complement swapped on one side: the P-half NMOS switch MNP gated by DP instead of DN"
COL_L = kdb.DBox(19.5, 52.325, 20.5, 68.675)     # DN column between the NMOS and the PMOS gate bars
COL_R = kdb.DBox(59.5, 52.325, 60.5, 68.675)     # DP column, its mirror image
GAP = (60.0, 61.0)                               # y range cut out of the DN column
BRIDGE_Y = 58.0                                  # Metal3 bar DN-side NMOS gate -> DP column (free track)
# the marker covers the gate fingers of MNP (left NMOS row, centred at (60, 47.25) in the cell), now on DP
EXPECT = {"category": "net_pairing", "at": (60.4, 47.25), "words": ["DP/DN", "sg13_hv_nmos G"]}


def derive(clean, out):
    ly = fc.read(clean["gds"])
    top = ly.cell("lvds_tx_core")                   # the driver core, placed once at x 40
    fc.find_top_shape(ly, top, "Metal2", COL_L).delete()
    fc.find_top_shape(ly, top, "Metal2", COL_R)          # the DP column must be where the bridge lands
    fc.box(ly, top, "Metal2", kdb.DBox(COL_L.left, COL_L.bottom, COL_L.right, GAP[0]))
    fc.box(ly, top, "Metal2", kdb.DBox(COL_L.left, GAP[1], COL_L.right, COL_L.top))
    x1, x2 = COL_L.center().x, COL_R.center().x
    fc.box(ly, top, "Metal3", kdb.DBox(COL_L.left, BRIDGE_Y - 0.5, COL_R.right, BRIDGE_Y + 0.5))
    for x in (x1, x2):
        fc.cuts(ly, top, "Via2", x, BRIDGE_Y, n=2, pitch=0.48)
    return fc.write(ly, Path(out) / f"{CELL}_sym_swap.gds")


def deck_args(path):
    return [path, "--axis", "y"]


if __name__ == "__main__":
    fc.cli_main(sys.modules[__name__])
