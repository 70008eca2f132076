"""rterm_rppd: differential series termination, two rppd resistors (P and N halves, mirror images about the
vertical centre line).

Value: the driver's output impedance plus this termination is 50 ohm per side; the paper's voltage-mode driver
has about 5 ohm output impedance and a 45 ohm termination (shared/seeds/000_6409ff71bce2458b.txt, eq. 8 and the
paragraph after it), so R = 45 ohm. Width: the voltage-mode driver drives at most VDD/(4*Z0) = 16.5 mA (same
paper, section on the hybrid driver); the kit's rppd carries about 1.2 mA per um of width
(shared/notes/toolchain.md), so w >= 13.75 um: w = 18 um (21.6 mA). l follows from the kit model (_rterm.py).
"""
from _rterm import termination

R_OHM = 45.0        # paper: 5 ohm driver + 45 ohm series termination = 50 ohm per side
WIDTH_UM = 18.0     # >= 16.5 mA / 1.2 mA/um


# P and N halves are mirror images about the vertical centre line: `asdrvck sym --axis y` checks it
SYMMETRY = "y"


def define(c):
    termination(c, "rppd", R_OHM, WIDTH_UM)
