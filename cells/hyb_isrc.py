"""hyb_isrc: switched current-source slice of the hybrid driver, 3.3 V thick-oxide devices.

Paper: shared/seeds/000_6409ff71bce2458b.txt (Park, Lee, Jeong), section IV "Hybrid driver", Fig. 6 and eq. (9):
the voltage-mode driver (cells/vm_slice.py) runs in parallel with switched current sources that supply the extra
signal current for the 5 Vpp standard:  I_A = (V_O2 - V_O1/2) / Z_O,  V_O2 = 2.5 V, V_O1 = 2.5 V, Z_O = 50 ohm
(I_A is computed below from these values).

Reading of Fig. 6 (the figure itself is not in the text we have): the text says "when input data A is high ... the
current sources are switched so that current I_A flows from node X to node Y". Here that is built as a tail
current source and an NMOS differential pair that steers I_A out of X or out of Y (a switched sink; the X/Y line
nodes are fed from the line's termination / the voltage-mode driver). A high turns on the Y-side switch, so I_A is
pulled out of Y and flows X -> load -> Y, as the paper states. The alternative reading (a switched PMOS source into
X plus a switched NMOS sink out of Y) is not built here: at the paper's swing around a mid-supply common mode the
high node sits ~0.4 V under VDDIO, where the kit's weak hv PMOS (2.3 mA per 10 um at full drive) cannot stay
saturated at 25 mA in this cell's area.

    MT  sg13_hv_nmos  T -> VSSIO   gate VBN (bias strap, template slot 0)   tail current source, I_A
    MX  sg13_hv_nmos  X -> T       gate AB                                  on when A low:  I_A out of X
    MY  sg13_hv_nmos  Y -> T       gate A                                   on when A high: I_A out of Y
Bulks on VSSIO (guard rings). A / AB are 0 / 3.3 V levels (cells/lshift.py OUT / OUTB).

Sizing (ngspice with the hv models; sim/hyb_isrc_dc.spice on build/hyb_isrc.spice: X and Y each Z_O = 50 ohm to a
3.3 V termination / centre tap, so the sink node sits at VDDIO - Z_O*I_A ~ 2.05 V; VBN from I_A/20 into a 1:20
replica of tail + switch outside the cell):
- MT 400/0.70 (20 x 20 um): the hv NMOS needs Vgs ~1.5 V for 25 mA at this size (overdrive ~0.7 V). Measured
  over tt/ss/ff/sf/fs: 25.2-25.5 mA at V(Y) = 2.05 V, >= 24.5 mA (-2 %) down to V(Y) = 1.16-1.25 V, >= 23.75 mA
  (-5 %) down to 0.94-0.99 V: the source stays saturated over the full Z_O*I_A = V_O2 - V_O1/2 = 1.25 V swing the
  current source adds to the line, with ~0.8 V to spare. L above minimum for output resistance (with an ideal VBN,
  0.5 um moved the -2 % point up by 65 mV; 1.0 um gained 50 mV for 40 % more area at the same overdrive).
- MX/MY 240/0.45 (20 x 12 um): gate at 3.3 V over T (~1.45 V with the sink node at 2.05 V). 360 um moved the -5 %
  point by only 25 mV: the tail sets the headroom. 20 fingers (not fewer, wider ones) for the strip currents below.
Current density (tech LEF DCCURRENTDENSITY: Metal1 1 mA/um, Metal2-Metal5 2 mA/um, Via1-Via4 0.4 mA per cut),
for I_A = 25 mA held statically in one switch:
- X / Y trunks: Metal2, TRUNK_W = 12.6 um (>= 25 mA / 2 mA/um = 12.5 um) from the switch drain strap to the
  core edge (the edge_pin metal is one track pitch wider).
- Every Metal3 bar that carries I_A sideways is >= 12.5 um tall: the switch drain straps (DSTRAP_H = 13 um) run over
  the upper half of the switch and on over its gate bar and guard ring; T is one Metal3 plate (26.5 um tall) from
  the tail's drain strap up to the switches' source straps, as wide as the pair.
- Tail source: straight up through Via3 (855 cuts) into the VSSIO Metal4 band overhead, no sideways current.
- Diffusion strips: Metal1 0.26 um + a Via1 column + a Metal2 strip 0.2 um = 0.26 + 0.40 = 0.66 mA. A strip
  collects one finger's current I_f and its strap covers half its length, so I_f/2 flows past the strap edge:
  tail 25/20/2 = 0.63 mA, switches 25/20/2 = 0.63 mA (with 12 fingers it would be 1.04 mA: hence 20 x 12 um).
- Cuts per terminal (counted on the layout): tail S/D Via1 451/410, Via2 209/190; switch D/S Via1 264/240,
  Via2 121/110: all >= 25 mA / 0.4 mA = 63.

Layout: tail MT centred in the lower VSSIO band (source strap lower half, T upper half), switches MX (left) and
MY (right) in the middle VSSIO band, mirror images about the centre line. X and Y leave on Metal2 trunks at the
cell sides up to the core edge (edge_pin symmetric), A and AB on Metal2 straight up from the switch gate bars.
VBN: its own TopMetal2 bias slot 0 (y 3.5, below the lower VSSIO band), dropped on the centre line onto the
tail's bottom gate bar; bias never rides a shared rail. Guard rings tied to the Metal4 VSSIO bands by Metal1-Metal4
stacks beside the rings.
"""

from asdrvck import tech  # noqa: F401  (kit rules, if needed)

# eq. (9) of the paper, with the paper's values: the current the cell is SIZED for (metal widths, cuts, tail)
V_O2 = 2.5          # V, line output for the 5 Vpp differential standard
V_O1 = 2.5          # V, voltage-mode driver output
Z_O = 50.0          # ohm
I_A_PAPER = (V_O2 - V_O1 / 2) / Z_O    # A  (= 25 mA)

# eq. (9) redone for our supply and load (issue 6 s3 item 4), the current the lane RUNS at (its VBN reference):
# the load is 2 x 50 ohm to a centre tap at V_C = VDDIO / 2 (not the paper's transformer), and this cell only
# SINKS I_A out of the low pad (A high: out of Y = PADN), which sees the line's 50 ohm in parallel with the source
# termination 45 ohm + R_out ~5 ohm: Z_O / 2. The voltage-mode part drives each pad by +-a/2 with a = V_O1 - V_C =
# 0.85 V (cells/hybrid_tx.py R_IN_OHM: V_O1 = 2.5 V, the paper's value, at VDDIO 3.3 V). The low pad then sits at
#     V_Y = V_C - a/2 - I_A Z_O / 2,
# and the sink (tail + switch) keeps its current only while V_Y >= V_SAT = 0.99 V (the -5 % point measured at 25 mA,
# the worst corner, see the sizing notes below; conservative at a lower current). With V_O1d = 2a (the drivers'
# differential amplitude) and V_O2 the differential amplitude on the line, eq. 9 for a one-sided sink into Z_O / 2 is
#     I_A = (V_O2 - V_O1d / 2) / (Z_O / 2),
# and the supply limit V_Y = V_SAT gives V_O2 = a + I_A Z_O / 2 with
# I_A = (V_C - a/2 - V_SAT) / (Z_O / 2) = 9.4 mA, V_O2 = 1.085 V (2.17 Vpp). Measured before this redo (asdrvck.proof,
# tt): at 25 mA asked the lane's low pad sat at 0.68 V and the sink gave 21.7 mA (out of saturation). So at our
# supply, with a mid-supply centre tap, the sink adds only 0.235 V to the 0.85 V of the voltage-mode part: the
# paper's hybrid gain (its centre tap at the supply lets the sink node stay high) is not available in this load.
VDDIO_NOM = 3.3
V_C = VDDIO_NOM / 2
A_VM = V_O1 - V_C                      # 0.85 V per side at the drivers (hybrid_tx R_in)
V_SAT = 0.99                           # V, sink headroom (-5 % point at 25 mA, worst corner; docstring)
I_A = (V_C - A_VM / 2 - V_SAT) / (Z_O / 2)      # A  (= 9.4 mA)
V_O2_OURS = A_VM + I_A * Z_O / 2                # V, differential amplitude on the line (1.085 V)

J_M1, J_MX = 1.0, 2.0                  # mA/um, tech LEF DCCURRENTDENSITY: Metal1, Metal2-Metal5
J_VIA = 0.4                            # mA per cut, Via1-Via4
W_MIN = I_A_PAPER * 1e3 / J_MX         # um of Metal2-5 for 25 mA (sized for the paper's I_A)

MT = dict(model="sg13_hv_nmos", w=20.0, l=0.70, nf=20)      # 400 um tail
MSW = dict(model="sg13_hv_nmos", w=12.0, l=0.45, nf=20)     # 240 um switches

TRUNK_W = round(W_MIN + 0.1, 2)        # 12.6 um Metal2 X/Y trunks
TRUNK_X = 1.2 + TRUNK_W / 2            # trunk centre (Y at W - TRUNK_X)
DSTRAP_H = round(W_MIN + 0.5, 2)       # Metal3 drain strap height
SW_DX = 15.7                           # switch centres at W/2 -+ SW_DX
GATE_W = 1.0
VBN_SLOT = 0
TIE = 2.5

SYMMETRY = "y"


def define(c):
    W = c.t.WIDTH
    xc = W / 2
    c.rails()
    yt = sum(c.rail_band("VSSIO", "Metal4", 0)) / 2        # tail row: lower VSSIO band
    ys = sum(c.rail_band("VSSIO", "Metal4", 1)) / 2        # switch row: middle VSSIO band

    mt = c.mos("T", at=(xc, yt), d="T", g="VBN", s="VSSIO", b="VSSIO", outer="S", **MT)
    sw = {}
    for side, sign, out, gate in (("X", -1, "X", "AB"), ("Y", +1, "Y", "A")):
        sw[side] = (sign, out, gate, c.mos(f"S{side}", at=(xc + sign * SW_DX, ys), d=out, g=gate, s="T",
                                           b="VSSIO", **MSW))

    # ---- tail: source strap lower half -> Via3 into VSSIO; T strap upper half
    lo, hi = mt.strips["S"][0].bottom, mt.strips["S"][0].top
    s_bar = c.strap(mt, "S", lo, yt - 0.5)
    c.cuts("Via3", s_bar)
    c.strap(mt, "D", yt + 0.5, hi)
    for side in (-1, +1):
        x = mt.ring.left - TIE if side < 0 else mt.ring.right
        c.via_stack("Metal1", "Metal4", x, yt - 5.0, x + TIE, yt - 2.0)

    # ---- switches: source (T) straps lower half, one Metal3 T plate from the tail's T strap up to them
    mx, my = sw["X"][3], sw["Y"][3]
    slo = max(s.bottom for d in (mx, my) for s in d.strips["S"])
    for d in (mx, my):
        c.strap(d, "S", slo, ys - 0.5)
    px1 = min(s.left for k in mx.strips for s in mx.strips[k])
    px2 = max(s.right for k in my.strips for s in my.strips[k])
    c.rect("Metal3", px1, yt + 0.5, px2, ys - 0.5)

    # ---- drains: strap over the upper half and beyond, out to the Metal2 trunk, up to the core edge
    for sign, out, gate, d in sw.values():
        shi = d.strips["D"][0].top
        tx = TRUNK_X if sign < 0 else W - TRUNK_X
        t1, t2 = tx - TRUNK_W / 2, tx + TRUNK_W / 2
        dx1 = min(s.left for k in d.strips for s in d.strips[k])
        dx2 = max(s.right for k in d.strips for s in d.strips[k])
        ko = c.t.SUPPLY_COLUMN_KEEPOUT                  # no in-cell Metal3 over the supply columns
        bx1, bx2 = (max(t1, ko), dx2) if sign < 0 else (dx1, min(t2, W - ko))
        bar = c.strap(d, "D", ys + 0.5, ys + 0.5 + DSTRAP_H, x1=bx1, x2=bx2)
        pin = c.edge_pin(out, tx, TRUNK_W, symmetric=True)
        trunk = c.rect("Metal2", t1, bar.bottom, t2, pin.bottom)
        c.cuts("Via2", trunk & bar)
        # bulk tie on the inner side, upper half
        x = d.ring.right if sign < 0 else d.ring.left - TIE
        c.via_stack("Metal1", "Metal4", x, ys + 1.0, x + TIE, ys + 4.0)
        # gate: straight up from the top gate bar
        gx = d.box.center().x
        gpin = c.edge_pin(gate, gx, GATE_W, symmetric=True)
        c.rect("Metal2", gx - GATE_W / 2, d.gates[0].bottom, gx + GATE_W / 2, gpin.bottom)

    # ---- bias: own TopMetal2 slot below the tail, dropped on the centre line onto the bottom gate bar
    sb = c.bias("VBN", VBN_SLOT, drops=[xc])
    c.rect("Metal2", xc - GATE_W / 2, sb.bottom, xc + GATE_W / 2, mt.gates[1].top)


if __name__ == "__main__":
    print(f"I_A = {I_A * 1e3:g} mA (eq. 9 redone), sized for {I_A_PAPER * 1e3:g} mA; Metal2-5 width: {W_MIN:g} um")
