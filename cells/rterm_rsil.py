"""rterm_rsil: differential series termination in the kit's salicided poly resistor rsil (P and N halves, mirror
images about the vertical centre line). Same value and width as rterm_rppd (see there: 45 ohm from the paper,
shared/seeds/000_6409ff71bce2458b.txt; 20 um for 16.5 mA through the one contact row of each head); rsil is about
7 ohm/sq, so it is long (l from the kit model, cells/_rterm.py) and runs up the cell.

R_OHM is the *extracted* value DP->PADP: the resistor is drawn to R_OHM - ROUTE_OHM. ROUTE_OHM = extracted minus
model device resistance, measured with the Magic R+C extraction with the subcells' labels stripped (`python -m
asdrvck.pex --tools magic --top-labels-only rterm_rsil`, then sim/rterm_r.spice from build/): 44.97 ohm extracted
with a 41.22 ohm device (w 20) -> 3.75 ohm of Metal1/Via1/Metal2 wiring. tests/test_rterm.py asserts the
extracted value.
"""
from _rterm import termination

R_OHM = 45.0
WIDTH_UM = 20.0     # >= 16.5 mA: one contact row per head (~2.9 contacts/um x 0.3 mA, kit spec 2.15)
ROUTE_OHM = 3.78    # measured wiring resistance pin -> contacts, Magic R+C, subcell labels stripped (see above)


# P and N halves are mirror images about the vertical centre line: `asdrvck sym --axis y` checks it
SYMMETRY = "y"


def define(c):
    termination(c, "rsil", R_OHM, WIDTH_UM, route_ohm=ROUTE_OHM, y_centre=92.0)
