"""rterm_rppd: differential series termination, two rppd resistors (P and N halves, mirror images about the
vertical centre line).

Value: the driver's output impedance plus this termination is 50 ohm per side; the paper's voltage-mode driver
has about 5 ohm output impedance and a 45 ohm termination (shared/seeds/000_6409ff71bce2458b.txt, eq. 8 and the
paragraph after it): R = 50 ohm minus the driver's R_out (46.83 ohm for our lane's 3.17 ohm, see below). Width: the voltage-mode driver drives at most VDD/(4*Z0) = 16.5 mA (same
paper, section on the hybrid driver). The kit's limits (process spec section 2.15, asdrvck/data/jmax.csv): rppd
body 1.2 mA per um of width, 0.3 mA per contact; the generator puts one contact row on each head (~2.9 contacts per
um), so the heads, not the body, set the width: w = 20 um (`asdrvck density build/rterm_rppd.gds --current
PADP=16.5 --current DP=16.5 --current PADN=16.5 --current DN=16.5` exits 0; at 18 um the heads carried 15.9 mA).
l follows from the kit model (_rterm.py).

R_OHM is the *extracted* value DP -> PADP, PADP being the pin at the pad edge (y 0), where vm_driver's bond-pad
slot meets the trunk. It is Z_0 - R_OUT_LANE (cells/_rterm.py): 50 ohm (the paper's line) minus the lane's own
output resistance at the pad, so that the pad sees 50 ohm. The resistor is drawn to R_OHM - ROUTE_OHM; ROUTE_OHM =
extracted minus model device resistance, measured with the Magic R+C extraction with the subcells' labels stripped
(`python -m asdrvck.pex --tools magic --top-labels-only rterm_rppd`, then sim/rterm_r.spice from build/; with the
generator's labels left in, Magic ties them to the pin and leaves the head wiring out). tests/test_rterm.py asserts
the extracted value, tests/test_proof.py the lane's sum at the pad.
"""
from _rterm import R_TERM_OHM, termination

R_OHM = R_TERM_OHM   # 50 ohm - the lane's R_out at the pad (cells/_rterm.py)
WIDTH_UM = 20.0     # >= 16.5 mA: one contact row per head (~2.9 contacts/um x 0.3 mA, kit spec 2.15); 1.2 mA/um body
ROUTE_OHM = 3.25    # measured wiring resistance pin -> contacts, Magic R+C, subcell labels stripped (see above)


# P and N halves are mirror images about the vertical centre line: `asdrvck sym --axis y` checks it
SYMMETRY = "y"


def define(c):
    termination(c, "rppd", R_OHM, WIDTH_UM, route_ohm=ROUTE_OHM)
