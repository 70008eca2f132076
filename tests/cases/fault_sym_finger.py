"""Planted fault: one finger of the P-half PMOS switch of lvds_tx removed (sym).

lvds_tx places the OUTP half (MPP, MNP) left of the centre line and the OUTN half as its mirror image. Here the
outermost finger of MPP (device subcell lvds_tx_core_PP, placed only once) loses its GatPoly stripe and the active
area under it is cut back to the stripe's inner edge: MPP has 7 fingers, its mirror partner MPN still 8.
"""
from __future__ import annotations

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
import klayout.db as kdb  # noqa: E402

import fault_common as fc  # noqa: E402

CELL, DECK = "lvds_tx", "sym"
TITLE = "one finger removed from the P-half PMOS switch MPP only (nf 8 -> 7)"
SUB = "lvds_tx_core_PP"         # inside the driver core lvds_tx_core (placed once in lvds_tx at x 40)
FINGER = kdb.DBox(-2.93, -10.37, -2.53, 10.37)      # outermost GatPoly stripe, subcell coordinates
ACTIV = kdb.DBox(-3.27, -10.0, 3.27, 10.0)
# the marker sits on the faulty device: MPP's placement centre (the subcell origin) in lvds_tx coordinates
EXPECT = {"category": "device_mismatch", "at": (60.0, 78.75), "words": ["nf=7", "W=140"]}


def _placement(ly):
    top = ly.cell(CELL)
    core = [i for i in top.each_inst() if i.cell.name == "lvds_tx_core"]
    insts = [i for i in ly.cell("lvds_tx_core").each_inst() if i.cell.name == SUB]
    assert len(core) == 1 and len(insts) == 1, f"{SUB} must be placed once in {CELL}"
    return core[0].dcplx_trans * insts[0].dcplx_trans


def derive(clean, out):
    ly = fc.read(clean["gds"])
    sub = ly.cell(SUB)
    fc.find_top_shape(ly, sub, "GatPoly", FINGER).delete()
    fc.find_top_shape(ly, sub, "Activ", ACTIV).delete()
    fc.box(ly, sub, "Activ", kdb.DBox(FINGER.right, ACTIV.bottom, ACTIV.right, ACTIV.top))
    c = _placement(ly) * kdb.DPoint(0, 0)
    assert (round(c.x, 3), round(c.y, 3)) == EXPECT["at"], f"{SUB} moved to {c}: update EXPECT"
    return fc.write(ly, Path(out) / f"{CELL}_sym_finger.gds")


def deck_args(path):
    return [path, "--axis", "y"]


if __name__ == "__main__":
    fc.cli_main(sys.modules[__name__])
