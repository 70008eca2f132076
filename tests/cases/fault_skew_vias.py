"""Planted fault: a via-count mismatch between the two matched gate paths of lvds_tx (skew).

DN drives MPP + MNP (left half), DP drives MPN + MNN (right half); the two paths are mirror images with the same
cuts. Here three of the four Via1 cuts joining the Metal2 gate bar to the Metal1 gate bar at the upper end of
MNP (device subcell lvds_tx_NP, placed once) are removed: one cut is left where its mirror partner has four.
"""
from __future__ import annotations

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
import klayout.db as kdb  # noqa: E402

import fault_common as fc  # noqa: E402

CELL, DECK = "lvds_tx", "skew"
TITLE = "three of the four Via1 cuts on MNP's upper gate bar removed (DN path 1 cut where the DP path has 4)"
SUB = "lvds_tx_core_NP"          # inside the driver core lvds_tx_core (placed once in lvds_tx)
BAR_Y = (5.125, 5.315)          # the upper gate bar's Via1 row in the subcell
KEEP = 1
EXPECT = {"category": "via_mismatch", "at": None, "words": ["Via1", "DN:gate@DN"]}


def derive(clean, out):
    ly = fc.read(clean["gds"])
    top = ly.cell(CELL)
    core = [i for i in top.each_inst() if i.cell.name == "lvds_tx_core"]
    assert len(core) == 1, f"lvds_tx_core must be placed once in {CELL}"
    insts = [i for i in ly.cell("lvds_tx_core").each_inst() if i.cell.name == SUB]
    assert len(insts) == 1, f"{SUB} must be placed once in {CELL}"
    sub = ly.cell(SUB)
    row = sorted((s for s in sub.shapes(fc.li(ly, "Via1")).each()
                  if abs(s.dbbox().bottom - BAR_Y[0]) < 1e-3 and abs(s.dbbox().top - BAR_Y[1]) < 1e-3),
                 key=lambda s: s.dbbox().left)
    assert len(row) == 4, f"{SUB}: expected 4 Via1 cuts on the upper gate bar, found {len(row)}"
    kept = row[-KEEP:]
    for s in row[:-KEEP]:
        s.delete()
    c = core[0].dcplx_trans * insts[0].dcplx_trans * kept[0].dbbox().center()
    EXPECT["at"] = (round(c.x, 3), round(c.y, 3))
    return fc.write(ly, Path(out) / f"{CELL}_skew_vias.gds")


def deck_args(path):
    return [path, "--pair", "DN:gate@DN,DP:gate@DP"]


if __name__ == "__main__":
    fc.cli_main(sys.modules[__name__])
