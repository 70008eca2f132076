"""rterm_rsil: differential series termination in the kit's salicided poly resistor rsil (P and N halves, mirror
images about the vertical centre line). Same value and width as rterm_rppd (see there: 50 ohm minus the driver's R_out, paper
shared/seeds/000_6409ff71bce2458b.txt eq. 8; 20 um for 16.5 mA through the one contact row of each head); rsil is about
7 ohm/sq, so it is long (l from the kit model, cells/_rterm.py) and runs up the cell.

R_OHM is the *extracted* value DP -> PADP (pad-edge pin), as rterm_rppd's (R_TERM_OHM, cells/_rterm.py); the
resistor is drawn to R_OHM - ROUTE_OHM, ROUTE_OHM measured as in rterm_rppd (`python -m asdrvck.pex --tools magic
--top-labels-only rterm_rsil`, then sim/rterm_r.spice from build/). tests/test_rterm.py asserts the extracted value.
"""
from _rterm import R_TERM_OHM, termination

R_OHM = R_TERM_OHM
WIDTH_UM = 20.0     # >= 16.5 mA: one contact row per head (~2.9 contacts/um x 0.3 mA, kit spec 2.15)
ROUTE_OHM = 2.61    # measured wiring resistance pin -> contacts, Magic R+C, subcell labels stripped (see above)


# P and N halves are mirror images about the vertical centre line: `asdrvck sym --axis y` checks it
SYMMETRY = "y"


def define(c):
    termination(c, "rsil", R_OHM, WIDTH_UM, route_ohm=ROUTE_OHM, y_centre=92.0)
