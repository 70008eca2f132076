"""Planted fault: one of two matched gate lines of lvds_tx drawn at minimum width (skew).

DN and DP reach their switch pairs on 1 µm wide Metal2 columns from the core edge (x = 20 and x = 60 in the driver
core lvds_tx_core, placed at x 40 in lvds_tx: x 60 and 100 in the cell; y 88.8 - 178). Here the DN column is drawn 0.2 µm wide (the tech LEF Metal2 WIDTH) over that run, as when a wire is drawn
with the router's default width: about 5x the resistance on the path that charges ~370 fF of gate.
"""
from __future__ import annotations

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
import klayout.db as kdb  # noqa: E402

import fault_common as fc  # noqa: E402

CELL, DECK = "lvds_tx", "skew"
TITLE = "the DN gate line (Metal2, 89 µm) drawn 0.2 µm wide where its DP mirror is 1 µm"
CORE = "lvds_tx_core"                          # the driver, placed once at x 40 (core coordinates below)
COL = kdb.DBox(19.5, 88.825, 20.5, 178.0)
WIDTH = 0.2
EXPECT = {"category": "delay_mismatch", "at": (60.0, 130.0), "words": ["DN:gate@DN", "> 10 ps"]}


def derive(clean, out):
    ly = fc.read(clean["gds"])
    top = ly.cell(CORE)
    fc.find_top_shape(ly, top, "Metal2", COL).delete()
    x = COL.center().x
    fc.box(ly, top, "Metal2", kdb.DBox(x - WIDTH / 2, COL.bottom, x + WIDTH / 2, COL.top))
    return fc.write(ly, Path(out) / f"{CELL}_skew_narrow.gds")


def deck_args(path):
    return [path, "--pair", "DN:gate@DN,DP:gate@DP"]


if __name__ == "__main__":
    fc.cli_main(sys.modules[__name__])
