"""vm_ea: negative-half error amplifier A_N of the transimpedance voltage-mode driver, 3.3 V thick-oxide devices.

Paper: shared/seeds/000_6409ff71bce2458b.txt (Park, Lee, Jeong, "A 3.3-V Low-Power Compact Driver for Multi-Standard
Physical Layer"), section III, Fig. 4 (A_N, M_N and R close the loop that holds V_A at V_C) and Fig. 5 (A_N itself).
Its output GN drives the gate of vm_slice's MN (sg13_hv_nmos 150 / 0.45), which is the mirror output M_N of M5.

Reading of the circuit (the figure itself is not in the text; this is what the text fixes):
- "a simple differential amplifier with an unbalanced current mirror (M3, M4) and a diode-connected transistor (M5)";
  eq. 5 names g_m,pmos the transconductance of "M1 (or M2)" and g_m,nmos that of M3: a PMOS input pair M1/M2 on a
  PMOS tail (the tail's gate is VBP) and NMOS loads M3/M4/M5, so M5's gate (= GN) mirrors into the output NMOS M_N.
  Eq. 6 calls M2 an NMOS; that contradicts eq. 5 and the NMOS loads/mirror into M_N, so it is read as V_TH,M2
  signed (negative for the PMOS): V_OE,max = V_C + |V_TP,M2| (M2 leaves saturation when GN rises above its gate).
- M3 (width W_n) is the diode of the mirror on M1's drain X; M4 = (1 - alpha) W_n mirrors it onto M2's drain GN,
  and M5 = alpha W_n, diode-connected on GN ("alpha is the split factor of M4 and M5", "(1 - alpha) W_n" for M4).
- Small signal (r_o -> inf): M1 / M2 give +-g_m1 v_d / 2, M4 adds (1 - alpha) of M1's, M5 (g_m5 = alpha g_m3) loads
  GN, so v_GN = (2 - alpha) g_m1 v_d / (2 alpha g_m3) = (g_m1 / g_m3)(1/alpha - 1/2) v_d: eq. 5. GN rises with VA
  (M1's gate) and falls with VC (M2's gate). In Fig. 4 V_A (input current node, R to the output) goes to VA and the
  common-mode reference V_C = VDDIO / 2 to VC: V_A up -> GN up -> M_N pulls V_O down -> R pulls V_A back: negative
  feedback, V_O = V_C - I_in R.
- Bias: at V_A = V_C each input carries I_B / 2; M3 I_B / 2, M4 (1 - alpha) I_B / 2, M5 alpha I_B / 2, and M_N
  = beta x M5 carries I_q = alpha beta I_B / 2: eq. 7 (beta = W(M_N) / W(M5)).

Devices (all sg13_hv on VDDIO / VSSIO; nmos L = 0.45 as M_N, so M5 : M_N is a true mirror):
    MT  sg13_hv_pmos  8 x 20 / 1.0    TAIL <- VDDIO, gate VBP   tail, I_B = 400 uA (VBP from outside, own bias slot)
    M1  sg13_hv_pmos 10 x 20 / 0.4    X    <- TAIL, gate VA     } input pair, mirror images about x = 40
    M2  sg13_hv_pmos 10 x 20 / 0.4    GN   <- TAIL, gate VC     }
    M3  sg13_hv_nmos 20 x 1 / 0.45    X  -> VSSIO, gate X       W_n = 20 um, diode
    M4  sg13_hv_nmos 18 x 1 / 0.45    GN -> VSSIO, gate X       (1 - alpha) W_n = 18 um
    M5  sg13_hv_nmos  2 x 1 / 0.45    GN -> VSSIO, gate GN      alpha W_n = 2 um, diode; mirrors into M_N
1 um fingers for M3/M4/M5 so that alpha = 0.1 is an integer finger split with M5 at nf = 2 (mos() needs nf >= 2).

Chosen: alpha = 0.1, beta = W(M_N) / W(M5) = 150 / 2 = 75, I_B = 400 uA. Numbers below: sim/vm_ea_dc.spice on the
built netlists (build/vm_ea.spice + build/vm_slice.spice), tt, 27 C, VDDIO 3.3 V, V_C = 1.65 V; device g_m / g_ds
from the models at the operating point (tail carries 398 uA).
- eq. 7: I_q = alpha beta I_B / 2 = 0.1 x 75 x 200 uA = 1.50 mA (1.49 mA with the simulated tail current).
  Simulated, VA = VC = OUT = 1.65 V: 1.29 mA, 14 % low. M5 carries exactly alpha I_B / 2 (19.9 uA); the shortfall
  is the M5 : M_N mirror itself (1 um fingers against vm_slice's 18.75 um fingers, GN 0.85 V): a narrow-width
  effect of the hv nmos model. The paper's remedy is trimming M4 away from (1 - alpha) W_n; with 1 um fingers the
  next step (17 fingers) overshoots (+29 %), so M4 stays at 18. ss/ff/sf/fs at the same I_B: 1.285-1.296 mA.
- eq. 5: g_m1 = 2.13 mS, g_m3 = 1.48 mS -> A = (g_m1 / g_m3)(1/alpha - 1/2) = 1.44 x 9.5 = 13.7 with r_o -> inf.
  Simulated DC gain dV(GN)/dV(VA) = 9.31 (ss..ff 9.1-9.5). The difference is the output conductance at GN that
  eq. 5 neglects: g_ds2 + g_ds4 + g_ds5 = 66 uS against g_m5 = 148 uS; the GN node equation with them,
  (g_m1/2)(1 + g_m4/g_m3) / (g_m5 + g_ds2 + g_ds4 + g_ds5), gives 9.45. Either way around the paper's "about 10"
  (low so that tens of mV of offset do not move I_q much).
- eq. 8: R_out ~ 1 / (g_m,MN A) = 1 / (10.0 mS x 9.45) = 10.6 ohm for the N half alone (g_m,MN of vm_slice's MN
  at 1.29 mA); simulated in the closed loop (R = 1 k from OUT to VA, ideal I_q pull-up, 1 A AC into OUT):
  10.7 ohm (ss..ff 10.5-10.9). That is twice the paper's ~5 ohm target for one half; at the quiescent point the
  class-AB P half (the dual amplifier A_P with vm_slice's MP, not in this cell) works in parallel, so the driver
  comes out at ~5.3 ohm if A_P matches (45 ohm series termination + 5 ohm = 50 ohm). Under large signal only one
  half conducts (paper, after eq. 8), but its g_m,MN rises with the current it sinks. 5 ohm on one half alone
  would need g_m,MN A = 200 mS, i.e. about twice the present value (more I_q, or a lower alpha): not simulated.
- Transimpedance (Fig. 4): I_in -400..+400 uA into VA, R = 1 k: V_O = 2.045..1.255 V, dV_O/dI_in = -987 ohm, VA held
  within +-5.3 mV of V_C.

Layout (80 x 180 template): PMOS row in the lower VDDIO band (y 66-91.5): MT on the centre line, M1 at x 25, M2 at
x 55 (mirror images, gate wires straight up to symmetric edge pins VA / VC). NMOS row in the middle VSSIO band
(y 34.5-60): M3 under M1, M4 under M2, M5 at x 70. The 1 um nmos fingers leave 0.73 um Metal2 strips: source
strips get Metal3 pads with Via2 + Via3 straight into the VSSIO Metal4 band overhead, drain strips vertical Metal3
lines up to a Metal3 bus above the device (X bus over M3, GN bus over M4 and M5); the diodes (M3, M5) take a Via2
where a drain line crosses the top gate bar; nmos guard rings tie to VSSIO through
stacks beside them (M3 right, M4 left, M5 right). X (x 14) and GN
(x 66) are Metal2 risers between the nmos buses and the pmos drain bars (extended outward, mirror images); GN
continues up to its core-edge pin. VBP on its own bias slot 2 (y 122.5), dropped on the centre line onto MT's gate.
The load (M3 diode vs M4 + M5) is asymmetric by construction: no SYMMETRY for the cell.

Not a pad cell: a slot used only inside the lanes (vm_driver, hybrid_tx), with no pad-facing net of its own
(no CLASS PAD, no pad pin, no ESD); the lane's pad nets get their bond pads and ESD at the lane level.
"""
from asdrvck import tech

MT = dict(model="sg13_hv_pmos", w=20.0, l=1.0, nf=8)       # 160 / 1.0 tail
MP = dict(model="sg13_hv_pmos", w=20.0, l=0.4, nf=10)      # 200 / 0.4 input pair
ALPHA = 0.1
W_N, W_FINGER = 20, 1.0                                    # M3 = W_n, 1 um fingers
N5 = round(ALPHA * W_N)                                    # M5 fingers: 2
M3 = dict(model="sg13_hv_nmos", w=W_FINGER, l=0.45, nf=W_N)
M4 = dict(model="sg13_hv_nmos", w=W_FINGER, l=0.45, nf=W_N - N5)
M5 = dict(model="sg13_hv_nmos", w=W_FINGER, l=0.45, nf=N5)

VBP_SLOT = 2
XC = 40.0
X_PAIR = 15.0       # M1 / M2 at XC -+ X_PAIR
X_M5 = 70.0
X_RISER = 26.0      # X / GN risers at XC -+ X_RISER
RISER_W = 1.0
GATE_W = 1.0
LINE = 0.30         # Metal3 drain lines / source pads over the nmos strips
BUS = 0.40          # Metal3 buses above the nmos
BUS_DY = 2.2        # bus centre above the nmos centre
PAD = 0.50
TIE = 2.5

VSZ, VEC = tech.rule("Vn_a"), tech.rule("Vn_c1")   # via size, endcap enclosure


def source_pads(c, dev):
    """nmos source strips: Metal3 pad + Via2 + Via3 into the VSSIO Metal4 band overhead."""
    for s in dev.strips["S"]:
        x = s.center().x
        c.rect("Metal3", x - LINE / 2, s.bottom, x + LINE / 2, s.top)
        c.via_column("Via2", x, s.bottom + VEC, s.top - VEC)
        c.via_column("Via3", x, s.bottom + VEC, s.top - VEC)


def drain_lines(c, dev, bus_y, diode=False):
    """nmos drain strips: Via2 and a Metal3 line up to the bus at bus_y; a diode also takes a Via2 on the top gate
    bar under each line. Returns the x span of the lines."""
    xs = []
    g = dev.gates[0]
    for s in dev.strips["D"]:
        x = s.center().x
        c.rect("Metal3", x - LINE / 2, s.bottom, x + LINE / 2, bus_y + BUS / 2)
        c.via_column("Via2", x, s.bottom + VEC, s.top - VEC)
        if diode:
            c.rect("Via2", x - VSZ / 2, g.center().y - VSZ / 2, x + VSZ / 2, g.center().y + VSZ / 2)
        xs.append(x)
    return min(xs) - LINE / 2, max(xs) + LINE / 2


def tie_side(c, dev, side):
    """nmos guard ring (bulk) to the VSSIO Metal4 band overhead through a stack abutting the ring on `side`, between
    the gate join wire (Metal2, below) and the ring top. (Abutting the ring's bottom edge instead makes that edge wide
    metal 0.185 um from the bottom gate pad's Metal1: M1.e.)"""
    r = dev.ring
    x = r.left - TIE if side < 0 else r.right
    c.via_stack("Metal1", "Metal4", x, r.center().y - 0.3, x + TIE, r.top)


def tie(c, dev, side, y1, y2):
    """pmos guard ring (bulk) to the VDDIO Metal4 band overhead through a stack abutting the ring on `side`."""
    x = dev.ring.left - TIE if side < 0 else dev.ring.right
    return c.via_stack("Metal1", "Metal4", x, y1, x + TIE, y2)


def xspan(dev):
    return (min(s.left for k in dev.strips for s in dev.strips[k]),
            max(s.right for k in dev.strips for s in dev.strips[k]))


def define(c):
    c.rails()
    ya = sum(c.rail_band("VDDIO", "Metal4", 0)) / 2          # 78.75: tail and pair
    yn = sum(c.rail_band("VSSIO", "Metal4", 1)) / 2          # 47.25: nmos row
    xl, xr = XC - X_PAIR, XC + X_PAIR
    rx_x = c.t.m2_track_x(XC - X_RISER)                      # X riser
    rg_x = XC + (XC - rx_x)                                  # GN riser: mirror of the X riser
    io = dict(s="VSSIO", b="VSSIO")

    mt = c.mos("MT", at=(XC, ya), d="TAIL", g="VBP", s="VDDIO", b="VDDIO", outer="S", **MT)
    m1 = c.mos("M1", at=(xl, ya), d="X", g="VA", s="TAIL", b="VDDIO", outer="S", **MP)
    m2 = c.mos("M2", at=(xr, ya), d="GN", g="VC", s="TAIL", b="VDDIO", outer="S", **MP)
    m3 = c.mos("M3", at=(xl, yn), d="X", g="X", outer="S", **io, **M3)
    m4 = c.mos("M4", at=(xr, yn), d="GN", g="X", outer="S", **io, **M4)
    m5 = c.mos("M5", at=(X_M5, yn), d="GN", g="GN", outer="S", **io, **M5)

    # ---- pmos row: upper half of the strips = TAIL (bar across the row), lower half = VDDIO (MT) / drains
    lo = max(s.bottom for d in (mt, m1, m2) for s in d.strips["S"])
    hi = min(s.top for d in (mt, m1, m2) for s in d.strips["S"])
    x1, x2 = xspan(m1)[0], xspan(m2)[1]
    c.strap(mt, "D", ya + 0.5, hi, x1=x1, x2=x2)
    c.strap(m1, "S", ya + 0.5, hi, x1=x1, x2=x2)
    c.strap(m2, "S", ya + 0.5, hi, x1=x1, x2=x2)
    c.cuts("Via3", c.strap(mt, "S", lo, ya - 0.5))           # MT source up into VDDIO
    xbar = c.strap(m1, "D", lo, ya - 0.5, x1=rx_x - RISER_W / 2, x2=xspan(m1)[1])
    gbar = c.strap(m2, "D", lo, ya - 0.5, x1=xspan(m2)[0], x2=rg_x + RISER_W / 2)
    for side in (-1, +1):
        tie(c, mt, side, ya - 5.0, ya - 2.0)
    tie(c, m1, -1, ya + 2.0, ya + 5.0)
    tie(c, m2, +1, ya + 2.0, ya + 5.0)

    # ---- nmos row
    for d, side in ((m3, +1), (m4, -1), (m5, +1)):
        source_pads(c, d)
        tie_side(c, d, side)
    yb = yn + BUS_DY
    # X: M3 drains (diode) -> bus -> riser
    bx1, bx2 = drain_lines(c, m3, yb, diode=True)
    xbus = c.rect("Metal3", rx_x - RISER_W / 2, yb - BUS / 2, bx2, yb + BUS / 2)
    # GN: M4 and M5 (diode) drains -> bus -> riser
    g1, _ = drain_lines(c, m4, yb)
    _, g2 = drain_lines(c, m5, yb, diode=True)
    gbus = c.rect("Metal3", g1, yb - BUS / 2, g2, yb + BUS / 2)
    # M4 gate = X: join the M3 and M4 bottom gate bars
    c.rect("Metal2", m3.gates[1].left, m3.gates[1].bottom, m4.gates[1].right, m3.gates[1].top)

    # ---- risers: X from its bus up to M1's drain bar; GN from its bus through M2's drain bar up to the pin
    xr_box = c.rect("Metal2", rx_x - RISER_W / 2, yb - BUS / 2, rx_x + RISER_W / 2, xbar.top)
    c.cuts("Via2", xr_box & xbus)
    c.cuts("Via2", xr_box & xbar)
    pin = c.edge_pin("GN", rg_x, RISER_W, direction="OUTPUT")
    gr_box = c.rect("Metal2", rg_x - RISER_W / 2, yb - BUS / 2, rg_x + RISER_W / 2, pin.top)
    c.cuts("Via2", gr_box & gbus)
    c.cuts("Via2", gr_box & gbar)

    # ---- inputs: gate wires straight up from the pair's top gate bars to symmetric edge pins
    for net, dev, x in (("VA", m1, xl), ("VC", m2, xr)):
        pin = c.edge_pin(net, x, GATE_W, direction="INPUT", symmetric=True)
        c.rect("Metal2", x - GATE_W / 2, dev.gates[0].bottom, x + GATE_W / 2, pin.bottom)

    # ---- VBP: own bias slot, dropped on the centre line onto MT's top gate bar
    sb = c.bias("VBP", VBP_SLOT, drops=[XC])
    c.rect("Metal2", XC - GATE_W / 2, mt.gates[0].bottom, XC + GATE_W / 2, sb.bottom + 0.5)
