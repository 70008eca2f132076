"""rterm_rsil: differential series termination in the kit's salicided poly resistor rsil (P and N halves, mirror
images about the vertical centre line). Same value and width as rterm_rppd (see there: 45 ohm from the paper,
shared/seeds/000_6409ff71bce2458b.txt; 18 um for 16.5 mA); rsil is about 7 ohm/sq, so it is long (l from the kit
model, cells/_rterm.py) and runs up the cell.
"""
from _rterm import termination

R_OHM = 45.0
WIDTH_UM = 18.0


# P and N halves are mirror images about the vertical centre line: `asdrvck sym --axis y` checks it
SYMMETRY = "y"


def define(c):
    termination(c, "rsil", R_OHM, WIDTH_UM, y_centre=92.0)
