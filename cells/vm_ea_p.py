"""vm_ea_p: positive-half error amplifier A_P of the transimpedance voltage-mode driver, 3.3 V thick-oxide devices.

Paper: shared/seeds/000_6409ff71bce2458b.txt (Park, Lee, Jeong), section III, Fig. 4 and Fig. 5: "A positive-half
amplifier is the dual of a negative-half amplifier", "The PMOS output transistor M_P operates symmetrically as M_N".
Its output GP drives the gate of vm_slice's MP (sg13_hv_pmos 300 / 0.40), the mirror output M_P of M5. The N half is
cells/vm_ea.py; this cell is its complement, with the same pin names and reading of eq. 5-8.

Circuit (the dual of vm_ea):
- NMOS input pair M1 (gate VA, drain X) / M2 (gate VC, drain GP) on an NMOS tail MT (gate VBN); PMOS loads: M3
  (width W_p) diode-connected on X, M4 = (1 - alpha) W_p mirrors it onto GP, M5 = alpha W_p diode-connected on GP,
  mirroring into M_P (beta = W(M_P) / W(M5)).
- Polarity: V_A up -> M1 takes more current -> M3/M4 push more into GP, M2 takes less -> GP rises -> M_P sources
  less, V_O falls -> R pulls V_A back: the same negative feedback as the N half (GN also rises with VA), so both
  amplifiers share VA / VC and V_O = V_C - I_in R. Small signal as in vm_ea: A = dV(GP)/dV(VA) =
  (g_m1 / g_m3)(1/alpha - 1/2) (eq. 5, here g_m1 is the NMOS pair's and g_m3 the PMOS load's).
- Eq. 6 (dual): V_OE,min = V_C - V_TH,M2 (M2 leaves saturation when GP falls below V_C - V_TN).
- Bias: at V_A = V_C each input carries I_B / 2; M5 carries alpha I_B / 2, M_P = beta x M5: I_q = alpha beta I_B / 2.

Devices (all sg13_hv on VDDIO / VSSIO; pmos L = 0.40 as M_P, so M5 : M_P is a true mirror):
    MT  sg13_hv_nmos  4 x 10 / 1.0    TAIL -> VSSIO, gate VBN   tail, I_B = 372 uA (VBN from outside, own slot 1)
    M1  sg13_hv_nmos 10 x 15 / 0.45   X    -> TAIL, gate VA     } input pair, mirror images about x = 40
    M2  sg13_hv_nmos 10 x 15 / 0.45   GP   -> TAIL, gate VC     }
    M3  sg13_hv_pmos 20 x 2 / 0.40    X  <- VDDIO, gate X       W_p = 40 um, diode
    M4  sg13_hv_pmos 18 x 2 / 0.40    GP <- VDDIO, gate X       (1 - alpha) W_p = 36 um
    M5  sg13_hv_pmos  2 x 2 / 0.40    GP <- VDDIO, gate GP      alpha W_p = 4 um, diode; mirrors into M_P
2 um fingers (1 um in vm_ea): alpha = 0.1 stays an integer finger split with M5 at nf = 2, and M5 is 4 um wide.

Chosen: alpha = 0.1, beta = W(M_P) / W(M5) = 300 / 4 = 75 (as vm_ea), I_B = 372 uA: the value at which the P half's
quiescent current equals vm_ea's simulated 1.29 mA (at I_B = 400 uA it gave 1.385 mA, 7 % above the N half); the
class-AB balance is set by the external VBN (I_B into a diode-connected replica of MT, 40 / 1.0), M4 is left at
(1 - alpha) W_p because one finger less (17) would raise M5's current by 50 %.
Numbers: sim/vm_ea_p_dc.spice on the built netlists (build/vm_ea_p.spice, build/vm_slice.spice, build/vm_ea.spice),
tt, 27 C, VDDIO 3.3 V, V_C = 1.65 V; g_m / g_ds from the models at the operating point (tail carries 367 uA).
- eq. 7: I_q = alpha beta I_B / 2 = 0.1 x 75 x 186 uA = 1.40 mA (1.38 mA with the simulated tail current).
  Simulated, VA = VC = OUT = 1.65 V, GN at VSSIO: 1.291 mA (vm_ea: 1.29 mA), 6 % below eq. 7; M5 carries exactly
  alpha I_B / 2 (18.3 uA), the shortfall is the 2 um : 20 um finger mirror into MP (GP 2.39 V).
  ss / ff / sf / fs: 1.299 / 1.280 / 1.276 / 1.304 mA.
- eq. 5: g_m1 = 2.98 mS, g_m3 = 1.08 mS -> A = (g_m1 / g_m3)(1/alpha - 1/2) = 2.75 x 9.5 = 26.1 with r_o -> inf.
  Simulated dV(GP)/dV(VA) = 14.5 (ss..ff 14.3-14.5). The difference is the conductance at GP that eq. 5 neglects,
  mostly M2's (short-L nmos): g_ds2 + g_ds4 + g_ds5 = 88 uS against g_m5 = 108 uS; the GP node equation with
  them, (g_m1/2)(1 + g_m4/g_m3) / (g_m5 + g_ds2 + g_ds4 + g_ds5), gives 14.4. Higher than vm_ea's 9.3 on purpose:
  M_P's g_m at I_q is 7.6 mS against M_N's 10.0 mS, so a P-side gain of ~14 gives the two halves about the same
  R_out (the paper's "about 10" is the order of magnitude; a larger gain makes I_q more offset-sensitive).
- eq. 8: R_out ~ 1 / (g_m,MP A) = 1 / (7.60 mS x 14.4) = 9.1 ohm for the P half alone; simulated in the closed loop
  (R = 1 k from OUT to VA, I_q sink on OUT, 1 A AC into OUT): 9.16 ohm (vm_ea's N half: 10.7 ohm).
- Full driver (Fig. 4: vm_ea + vm_ea_p sharing VA / VC around one vm_slice, R = 1 k, no load, I_in = 0):
  quiescent current through MP and MN 1.290 mA, V_O = 1.65001 V; closed-loop R_out 4.93 ohm (paper ~5 ohm;
  ss / ff / sf / fs 5.01 / 4.86 / 4.93 / 4.94 ohm); I_in -400..+400 uA: V_O = 2.048..1.253 V, dV_O/dI_in =
  -994 ohm, VA within +-2.6 mV of V_C.

Layout (80 x 180 template), the vm_ea plan turned upside down: NMOS row in the middle VSSIO band (y 34.5-60): MT on
the centre line, M1 at x 25, M2 at x 55 (mirror images); lower strip halves = TAIL (one Metal3 bar across the row),
upper halves = MT source (Via3 into VSSIO) / X and GP drain bars. PMOS load row in the lower VDDIO band (y 66-91.5):
M3 over M1, M4 over M2, M5 at x 68; source strips take Metal3 pads with Via2 + Via3 into the VDDIO Metal4 band,
drain strips Metal3 lines down to Metal3 buses under the devices (X under M3, GP under M4 and M5), the diodes
(M3, M5) a Via2 where a drain line crosses the bottom gate bar; the M3 / M4 gates join on the top gate bars; guard
rings tie to their band through stacks beside them. X and GP rise in Metal3 straight from the pair's drain bars
into their buses (x 25 / 55, mirror images); GP goes up in Metal2 at x 64.5 (between M4 and M5) to its core-edge
pin. VA / VC leave the pair's top gate bars outward in Metal2 and run up at x 6 / 74, outside the load row, to
symmetric edge pins. VBN on its own bias slot 1 (y 63), dropped on the centre line onto MT's top gate bar.
The load (M3 diode vs M4 + M5) is asymmetric by construction: no SYMMETRY for the cell.

Not a pad cell: a slot used only inside the lanes (vm_driver, hybrid_tx), with no pad-facing net of its own
(no CLASS PAD, no pad pin, no ESD); the lane's pad nets get their bond pads and ESD at the lane level.
"""
from asdrvck import tech

MT = dict(model="sg13_hv_nmos", w=10.0, l=1.0, nf=4)       # 40 / 1.0 tail
MI = dict(model="sg13_hv_nmos", w=15.0, l=0.45, nf=10)     # 150 / 0.45 input pair
ALPHA = 0.1
N_P, W_FINGER = 20, 2.0                                    # M3 = W_p = 20 x 2 um
N5 = round(ALPHA * N_P)                                    # M5 fingers: 2
M3 = dict(model="sg13_hv_pmos", w=W_FINGER, l=0.40, nf=N_P)
M4 = dict(model="sg13_hv_pmos", w=W_FINGER, l=0.40, nf=N_P - N5)
M5 = dict(model="sg13_hv_pmos", w=W_FINGER, l=0.40, nf=N5)

VBN_SLOT = 1        # y 63, between the middle VSSIO band and the lower VDDIO band; vm_ea's VBP is on slot 2
XC = 40.0
X_PAIR = 15.0       # M1 / M2 and M3 / M4 at XC -+ X_PAIR
X_M5 = 68.0
X_GP = 64.5         # GP Metal2 riser to the pin, between M4 and M5
X_IN = 34.0         # VA / VC wires at XC -+ X_IN, outside the load row
RISER_W = 1.0
GATE_W = 1.0
LINE = 0.30         # Metal3 drain lines / source pads over the pmos load strips
BUS = 0.40          # Metal3 buses below the pmos loads
BUS_DY = 2.2        # bus centre below the load row centre
TIE = 2.5

VSZ, VEC = tech.rule("Vn_a"), tech.rule("Vn_c1")   # via size, endcap enclosure


def source_pads(c, dev):
    """pmos load source strips: Metal3 pad + Via2 + Via3 into the VDDIO Metal4 band overhead."""
    for s in dev.strips["S"]:
        x = s.center().x
        c.rect("Metal3", x - LINE / 2, s.bottom, x + LINE / 2, s.top)
        c.via_column("Via2", x, s.bottom + VEC, s.top - VEC)
        c.via_column("Via3", x, s.bottom + VEC, s.top - VEC)


def drain_lines(c, dev, bus_y, diode=False):
    """pmos load drain strips: Via2 and a Metal3 line down to the bus at bus_y; a diode also takes a Via2 on the
    bottom gate bar under each line. Returns the x span of the lines."""
    xs = []
    g = dev.gates[1]
    for s in dev.strips["D"]:
        x = s.center().x
        c.rect("Metal3", x - LINE / 2, bus_y - BUS / 2, x + LINE / 2, s.top)
        c.via_column("Via2", x, s.bottom + VEC, s.top - VEC)
        if diode:
            c.rect("Via2", x - VSZ / 2, g.center().y - VSZ / 2, x + VSZ / 2, g.center().y + VSZ / 2)
        xs.append(x)
    return min(xs) - LINE / 2, max(xs) + LINE / 2


def tie_side(c, dev, side):
    """pmos load guard ring (bulk) to the VDDIO Metal4 band overhead through a stack abutting the ring on `side`,
    between the ring bottom and just above the centre (the M3-M4 gate join runs on the top gate bars)."""
    r = dev.ring
    x = r.left - TIE if side < 0 else r.right
    c.via_stack("Metal1", "Metal4", x, r.bottom, x + TIE, r.center().y + 0.3)


def tie(c, dev, side, y1, y2):
    """nmos guard ring (bulk) to the VSSIO Metal4 band overhead through a stack abutting the ring on `side`."""
    x = dev.ring.left - TIE if side < 0 else dev.ring.right
    return c.via_stack("Metal1", "Metal4", x, y1, x + TIE, y2)


def xspan(dev):
    return (min(s.left for k in dev.strips for s in dev.strips[k]),
            max(s.right for k in dev.strips for s in dev.strips[k]))


def define(c):
    c.rails()
    yn = sum(c.rail_band("VSSIO", "Metal4", 1)) / 2          # 47.25: tail and pair
    yp = sum(c.rail_band("VDDIO", "Metal4", 0)) / 2          # 78.75: pmos loads
    xl, xr = XC - X_PAIR, XC + X_PAIR
    io = dict(s="VDDIO", b="VDDIO")

    mt = c.mos("MT", at=(XC, yn), d="TAIL", g="VBN", s="VSSIO", b="VSSIO", outer="S", **MT)
    m1 = c.mos("M1", at=(xl, yn), d="X", g="VA", s="TAIL", b="VSSIO", outer="S", **MI)
    m2 = c.mos("M2", at=(xr, yn), d="GP", g="VC", s="TAIL", b="VSSIO", outer="S", **MI)
    m3 = c.mos("M3", at=(xl, yp), d="X", g="X", outer="S", **io, **M3)
    m4 = c.mos("M4", at=(xr, yp), d="GP", g="X", outer="S", **io, **M4)
    m5 = c.mos("M5", at=(X_M5, yp), d="GP", g="GP", outer="S", **io, **M5)

    # ---- nmos row: lower half of the strips = TAIL (bar across the row), upper half = VSSIO (MT) / drains
    lo = max(s.bottom for d in (mt, m1, m2) for s in d.strips["S"])
    hi = min(s.top for d in (mt, m1, m2) for s in d.strips["S"])
    x1, x2 = xspan(m1)[0], xspan(m2)[1]
    c.strap(mt, "D", lo, yn - 0.5, x1=x1, x2=x2)
    c.strap(m1, "S", lo, yn - 0.5, x1=x1, x2=x2)
    c.strap(m2, "S", lo, yn - 0.5, x1=x1, x2=x2)
    c.cuts("Via3", c.strap(mt, "S", yn + 0.5, hi))           # MT source up into VSSIO
    xbar = c.strap(m1, "D", yn + 0.5, hi)
    gbar = c.strap(m2, "D", yn + 0.5, hi)
    for side in (-1, +1):
        tie(c, mt, side, yn + 2.0, yn + 5.0)
    tie(c, m1, -1, yn - 5.0, yn - 2.0)
    tie(c, m2, +1, yn - 5.0, yn - 2.0)

    # ---- pmos load row
    for d, side in ((m3, +1), (m4, -1), (m5, +1)):
        source_pads(c, d)
        tie_side(c, d, side)
    yb = yp - BUS_DY
    bx1, bx2 = drain_lines(c, m3, yb, diode=True)            # X: M3 drains (diode) -> bus
    c.rect("Metal3", bx1, yb - BUS / 2, bx2, yb + BUS / 2)
    g1, _ = drain_lines(c, m4, yb)                           # GP: M4 and M5 (diode) drains -> bus
    _, g2 = drain_lines(c, m5, yb, diode=True)
    gbus = c.rect("Metal3", g1, yb - BUS / 2, g2, yb + BUS / 2)
    # M4 gate = X: join the M3 and M4 top gate bars
    c.rect("Metal2", m3.gates[0].left, m3.gates[0].bottom, m4.gates[0].right, m3.gates[0].top)

    # ---- risers (Metal3, mirror images): pair drain bars straight up into the load buses
    c.rect("Metal3", xl - RISER_W / 2, xbar.bottom, xl + RISER_W / 2, yb + BUS / 2)
    c.rect("Metal3", xr - RISER_W / 2, gbar.bottom, xr + RISER_W / 2, yb + BUS / 2)
    # GP to its core-edge pin: Metal2 from the GP bus between M4 and M5
    gx = c.t.m2_track_x(X_GP)
    pin = c.edge_pin("GP", gx, RISER_W, direction="OUTPUT")
    gr_box = c.rect("Metal2", gx - RISER_W / 2, yb - BUS / 2, gx + RISER_W / 2, pin.top)
    c.cuts("Via2", gr_box & gbus)

    # ---- inputs: along the pair's top gate bars outward, then up outside the load row to symmetric edge pins
    for net, dev, x in (("VA", m1, XC - X_IN), ("VC", m2, XC + X_IN)):
        g = dev.gates[0]
        pin = c.edge_pin(net, x, GATE_W, direction="INPUT", symmetric=True)
        c.rect("Metal2", min(x - GATE_W / 2, g.left), g.bottom, max(x + GATE_W / 2, g.right), g.bottom + 0.5)
        c.rect("Metal2", x - GATE_W / 2, g.bottom, x + GATE_W / 2, pin.bottom)

    # ---- VBN: own bias slot, dropped on the centre line onto MT's top gate bar
    sb = c.bias("VBN", VBN_SLOT, drops=[XC])
    c.rect("Metal2", XC - GATE_W / 2, mt.gates[0].bottom, XC + GATE_W / 2, sb.bottom + 0.5)
