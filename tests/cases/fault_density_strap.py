"""Planted fault: vm_slice's NMOS source strap (VSSIO, Metal3) drawn 0.6 µm tall instead of ~8.7 µm (density).

The output NMOS (150/0.45, 8 fingers) takes its source current straight up from its Metal3 source strap through
Via3 into the VSSIO Metal4 band overhead, and down through Via2 to the Metal2 source strips. Here the strap is cut
down to a 0.6 µm sliver at its bottom edge, as when a strap is drawn at a router's default height; its Via2/Via3
cuts outside the sliver go with it (a generator places cuts inside the strap). At the driver's maximum current
VDD/(4 Z0) = 16.5 mA (paper 000, cells/vm_slice.py) the few cuts left are below the process spec's 0.4 mA per cut
(asdrvck/data/jmax.csv, spec p.16).
"""
from __future__ import annotations

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
import klayout.db as kdb  # noqa: E402

import fault_common as fc  # noqa: E402

CELL, DECK = "vm_slice", "density"
TITLE = "vm_slice NMOS source strap (VSSIO, Metal3) 0.6 µm tall instead of 8.74 µm, its vias with it (16.5 mA)"
STRAP = kdb.DBox(36.58, 38.01, 43.42, 46.75)
KEEP_H = 0.6
CURRENT = "VSSIO=16.5"
EXPECT = {"category": "over_limit", "at": None, "words": ["VSSIO", "nmos", "16.50 mA must cross"]}


def derive(clean, out):
    ly = fc.read(clean["gds"])
    top = ly.cell(CELL)
    fc.find_top_shape(ly, top, "Metal3", STRAP).delete()
    new = kdb.DBox(STRAP.left, STRAP.bottom, STRAP.right, STRAP.bottom + KEEP_H)
    fc.box(ly, top, "Metal3", new)
    keep = kdb.Region(new.to_itype(ly.dbu))
    old = kdb.Region(STRAP.to_itype(ly.dbu))
    for v in ("Via2", "Via3"):
        sh = top.shapes(fc.li(ly, v))
        gone = [s for s in sh.each() if not (kdb.Region(s.bbox()) & old).is_empty()
                and (kdb.Region(s.bbox()) - keep).area() > 0]
        assert gone, f"no {v} cuts on the strap: the clean cell changed; update the fault script"
        for s in gone:
            s.delete()
        if v == "Via2":
            left = [s for s in sh.each() if not (kdb.Region(s.bbox()) & keep).is_empty()]
            assert left, "no Via2 cut left on the sliver"
            c = left[0].dbbox().center()
            EXPECT["at"] = (round(c.x, 3), round(c.y, 3))
    path = fc.write(ly, Path(out) / f"{CELL}_density_strap.gds")
    # the cell's LEF beside the copy: the deck takes the pin ports from <stem>.lef (the pins are unchanged)
    path.with_suffix(".lef").write_text(Path(clean["lef"]).read_text())
    return path


def deck_args(path):
    return [path, "--current", CURRENT]


if __name__ == "__main__":
    fc.cli_main(sys.modules[__name__])
