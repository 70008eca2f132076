"""Planted fault: the DP pin of lvds_tx pulled 2 µm inside the cell, under OBS (pins).

The LEF the build writes has DP at the core edge (Metal2, x 99.50-100.18 since lvds_tx is two pad slots wide, y 178-180). Here the pin box is written
2 µm lower (y 176-178, on the gate column), and the column's top end it vacated is an obstruction on Metal2 and
Metal3 (the metal is still drawn there, only no longer as pin): a router can reach DP neither along its Metal2
track (OBS above, the column's OBS below) nor through a via up to Metal3.
"""
from __future__ import annotations

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
import fault_common as fc  # noqa: E402

CELL, DECK = "lvds_tx", "pins"
TITLE = "LEF pin DP pulled 2 µm inside the cell under an OBS on Metal2 and Metal3 (not reachable)"
PIN = "DP"
DROP = 2.0
EXPECT = {"category": "unreachable", "at": (99.84, 177.0), "words": ["pin DP unreachable"]}


def derive(clean, out):
    text, (x1, y1, x2, y2) = fc.move_lef_pin(Path(clean["lef"]).read_text(), PIN,
                                             lambda x1, y1, x2, y2: (x1, y1 - DROP, x2, y2 - DROP))
    obs = (f"    LAYER Metal2 ;\n      RECT {x1:.3f} {y2 - DROP:.3f} {x2:.3f} {y2:.3f} ;\n"
           f"    LAYER Metal3 ;\n      RECT {x1 - 1:.3f} {y1 - DROP - 1:.3f} {x2 + 1:.3f} {y2:.3f} ;\n")
    k = text.index("  OBS\n") + len("  OBS\n")
    return fc.write_text(text[:k] + obs + text[k:], Path(out) / f"{CELL}_pins_obs.lef")


def deck_args(path):
    return [path, "--grid", "m1m2"]


if __name__ == "__main__":
    fc.cli_main(sys.modules[__name__])
