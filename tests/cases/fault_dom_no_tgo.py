"""Planted fault: the ThickGateOx layer left off one 3.3 V transistor of lshift (domains).

lshift's hv buffer inverter MN3 (sg13_hv_nmos 2 x 1.0 / 0.45, gate X, drain Y: both nets of the VDDIO latch) is
drawn by the kit generator with a ThickGateOx box over its gates. Here that box is deleted from the device's
subcell (placed once, at (23.2, 47.25)): the layout now holds a thin-oxide sg13_lv_nmos on 3.3 V nets - the
mistake of copying a device between domains and forgetting the oxide layer. DRC does not see it (a thin-oxide
device of that size is legal), LVS does (model mismatch), and so must our domains deck, with no schematic at hand.
"""
from __future__ import annotations

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
import fault_common as fc  # noqa: E402

CELL, DECK = "lshift", "domains"
TITLE = "the ThickGateOx box deleted from the hv buffer inverter MN3 (a thin-oxide device on the 3.3 V latch)"
SUB = "lshift_MN3"
EXPECT = {"category": "lv_device_on_3v3", "at": (23.2, 47.25), "words": ["sg13_lv_nmos"]}


def derive(clean, out):
    ly = fc.read(clean["gds"])
    top = ly.cell(CELL)
    insts = [i for i in top.each_inst() if i.cell.name == SUB]
    assert len(insts) == 1, f"{SUB} must be placed once in {CELL}"
    c = insts[0].dcplx_trans * fc.kdb.DPoint(0, 0)
    assert (round(c.x, 3), round(c.y, 3)) == EXPECT["at"], f"{SUB} moved to {c}: update EXPECT"
    shapes = list(ly.cell(SUB).shapes(fc.li(ly, "ThickGateOx")).each())
    assert shapes, f"{SUB} has no ThickGateOx: not an hv device any more"
    for s in shapes:
        s.delete()
    return fc.write(ly, Path(out) / f"{CELL}_dom_no_tgo.gds")


def deck_args(path):
    return [path, "--vdd33", "VDDIO", "--vdd12", "VDD"]


if __name__ == "__main__":
    fc.cli_main(sys.modules[__name__])
