"""lvds_rx: LVDS receiver, 3.3 V thick-oxide comparator, output in the 1.2 V core domain.

Input levels are the LVDS standard's (TIA/EIA-644, standard values): common mode around 1.2 V (receiver range
0.05-2.35 V), |VID| >= 100 mV.

Circuit (13 devices, signal flow INP/INN -> X2 -> Y -> Z -> W -> OUT; OUT high when INP > INN):
    MT   sg13_hv_pmos 4 x 10 / 1.0   TAIL <- VDDIO, gate VBP        tail current source (300 uA)
    M1   sg13_hv_pmos 4 x 10 / 0.4   X1 <- TAIL, gate INP           } PMOS-input pair (mirror images about the
    M2   sg13_hv_pmos 4 x 10 / 0.4   X2 <- TAIL, gate INN           }  vertical centre line)
    M3   sg13_hv_nmos 2 x 2 / 0.45   X1 -> VSSIO, gate X1           } nmos mirror load, single-ended out on X2
    M4   sg13_hv_nmos 2 x 2 / 0.45   X2 -> VSSIO, gate X1           }
    M5   sg13_hv_nmos 2 x 4 / 0.45   Y  -> VSSIO, gate X2           } gain stage: common source + hv current
    M6   sg13_hv_pmos 4 x 10 / 1.0   Y  <- VDDIO, gate VBP          }  source load (300 uA)
    N7/P7 hv 2 x 1 / 0.45, 2 x 2 / 0.4 on VDDIO/VSSIO: Y -> Z      full 0 / 3.3 V swing
    N8/P8 hv 2 x 2 / 0.45, 2 x 4 / 0.4 on VDD/VSS:     Z -> W      level-down (thick oxide takes the 3.3 V gate)
    N9/P9 lv 2 x 1 / 0.13, 2 x 2 / 0.13 on VDD/VSS:    W -> OUT    core-domain output inverter

Domain choice: the comparator runs on VDDIO (a PMOS pair needs |Vgs| ~0.9-1.2 V plus tail headroom above a 1.2 V
(up to 2.35 V) common mode: impossible on 1.2 V). The 3.3 -> 1.2 V step is an inverter of thick-oxide devices on
VDD/VSS (N8/P8): its gate takes the full 3.3 V swing of Z, its output W only ever swings 0..VDD and is reached
through channels from VDD/VSS only, so the thin-oxide inverter N9/P9 that drives OUT never touches a 3.3 V net
(the domains deck's rule counts gates too). The alternative, an hv comparator followed by a clamped/limited lv
input (a series hv nmos with its gate at VDD), leaves the lv gate on a net reached through a channel from VDDIO:
that fails the domains deck by construction, and an lv gate behind a pass device sees 3.3 V transients anyway.

Sizing rationale (ngspice, sim/lvds_rx_tran.spice on build/lvds_rx.spice; VBP from a 300 uA diode-connected
replica of MT, i.e. the bias generator outside the cell; VID +-100 mV at VCM 1.2 V, 20 fF on OUT):
- tail 300 uA: a trade of delay against VDDIO current; 200 uA gave 1.4 / 2.4 ns, 300 uA ~0.6 / 1.0 ns.
  After extraction (issue 6 c) 300 uA gave 1.04 / 1.72 ns on the Magic R+C netlist (tt, asdrvck.proof lvds_rx),
  against the 1.25 ns band (half a UI at 400 Mb/s): the slow edge is Y rising on M6's current into Y's ~29 fF
  (wiring, extracted), then the small N7 and the hv P8 on 1.2 V. Raising I_TAIL (MT and M6 share VBP) with the
  devices unchanged, Magic R+C tt: 400 uA 0.95 / 1.50, 500 uA 0.89 / 1.36, 600 uA 0.85 / 1.27, 700 uA 0.82 /
  1.19 ns (N7 2 um + P8 8 um with 500 uA gave 0.93 / 1.18, a layout change). Chosen: I_TAIL = 700 uA, bias
  only (VDDIO ~1.4 mA more than at 300 uA, plus the reference). The schematic figures below are at 300 uA.
- MT and M6 40/1.0: same unit, so M6 carries the tail current; L = 1.0 for output resistance (tail CMRR), at
  |Vgs| ~1.35 V they stay saturated with TAIL ~2.4 V at VCM 1.2 V.
- M1/M2 40/0.4: wide and minimum-length for gm at 150 uA each, matching by area (40 um2 x 0.4); at VCM 1.2 V the
  pair sits with TAIL ~2.4 V.
- M3/M4 4/0.45 and M5 8/0.45 (2 x the load): M5 carries 2 x the branch current at X2 = X1, so no systematic offset;
  short and small because the X nodes swing widely and their capacitance sets the delay (4/1.0 loads: 2.4 ns fall,
  8/0.5: 1.7 ns, 4/0.45: 1.0 ns). Fingers kept >= 2 um for the mirror (1 um fingers: 0.8 ns but less area for
  matching).
Measured on the built netlist (OUT high->low is tf, INP-INN zero crossing to OUT at VDD/2, 500 Mb/s, 20 fF):
  tt 1.2/3.3 V, VCM 1.2: tr 0.60 ns, tf 0.99 ns; VCM 0.3: 0.61 / 0.80; VCM 2.0: 0.66 / 1.21;
  ss 1.08/3.0: 0.67 / 1.15 (VCM 2.0: 1.02 / 1.65; VCM 0.1: 0.73 / 0.92); ff 1.32/3.6: 0.56 / 0.94;
  sf 0.62 / 1.00; fs 0.62 / 1.09 (1.08/3.0 V). VDDIO 0.83 mA incl. the 0.3 mA reference, VDD 14 uA (tt).
  Offset (sim/lvds_rx_offset.spice, 40 mismatch draws, tt): mean -0.1 mV, sigma 7.6 mV, worst 17 mV << 100 mV.
- Inverters: small hv inverter to square Y up; the level-down hv inverter on 1.2 V is weak (hv Vth ~0.7 V), so its
  devices are 2 x the first's; lv output inverter 2 / 4 um.

Layout: lower VDDIO band (y 66-91.5): MT on the centre line, M1 at x 30, M2 at x 50 (mirror images, each with its
gate wire going straight up to its edge pin, INP/INN symmetric about x 40), P7 at x 70. Upper VDDIO band: M6 at
x 60. Middle VSSIO band (y 34.5-60): M3 under M1, M4 under M2, M5 at x 60, N7 at x 70. VDD band: P9 (x 60),
P8 (x 70); VSS band: N9, N8 (substrate ties to VSSIO through Metal2 wires down to the VSSIO band at y 126-134:
the p-substrate is one net, as in lshift). VBP on its own bias slot 2 (y 122.5), dropped at x 40 (MT) and x 60
(M6). The mirror load (M3 diode, M4 not) and the gain stage make the cell as a whole asymmetric: no SYMMETRY.

Pad cell (issue 8 s1): INP and INN each come from a bond pad, so the cell is two 80 um slots wide (160 x 180 um,
LEF CLASS PAD INPUT as the kit's IOPadIn, SITE sg13g2_ioSite), the receiver above (_core, 80 um; the coordinates
above are its own) centred on the slot edge, one kit-position pad pin per slot (INP slot 0, INN slot 1, x 5-75 /
85-155, y 0-3, Metal2...TopMetal2) with the kit's ESD beside it (Cell.esd: diodevss_4kv + diodevdd_4kv, the kit
pads' own protection). Each input runs from its pad pin up a Metal2 column just inside the core's outer edge
(x 43.5 / 116.5), across on Metal4 in the gap between the VSSIO (126-134) and VDD/VSS (140-) Metal4 bands to the
gate wire, which still ends in a pin at the core edge too (a probe point; the pad pin is the input).
Where each pin comes from: INP/INN from the pads (y 0); OUT at the core edge (y 180, Metal2 track); VBP, the tail
and M6 bias, from `bias` (cells/bias.py) on TopMetal2 bias slot 2 (y 121.5-123.5, x 56-104 in this cell), reachable
from above (TopMetal2 is the top layer); VDD/VSS/VDDIO/VSSIO on the kit rail bands.
"""
from asdrvck import tech

I_TAIL = 700e-6                                            # tail and M6 current (VBP: I_TAIL into a MT replica)
MT = dict(model="sg13_hv_pmos", w=10.0, l=1.0, nf=4)       # 40 / 1.0 tail
MP = dict(model="sg13_hv_pmos", w=10.0, l=0.4, nf=4)       # 40 / 0.4 input pair
ML = dict(model="sg13_hv_nmos", w=2.0, l=0.45, nf=2)       # 4 / 0.45 mirror load
M5 = dict(model="sg13_hv_nmos", w=4.0, l=0.45, nf=2)       # 8 / 0.45 gain
M6 = dict(model="sg13_hv_pmos", w=10.0, l=1.0, nf=4)       # 40 / 1.0 gain-stage load
N7 = dict(model="sg13_hv_nmos", w=1.0, l=0.45, nf=2)
P7 = dict(model="sg13_hv_pmos", w=2.0, l=0.40, nf=2)
N8 = dict(model="sg13_hv_nmos", w=2.0, l=0.45, nf=2)
P8 = dict(model="sg13_hv_pmos", w=4.0, l=0.40, nf=2)
N9 = dict(model="sg13_lv_nmos", w=1.0, l=0.13, nf=2)
P9 = dict(model="sg13_lv_pmos", w=2.0, l=0.13, nf=2)

VBP_SLOT = 2
XC = 40.0
X_PAIR = 10.0       # M1 / M2 at XC -+ X_PAIR
X_GAIN, X_INV = 60.0, 70.0
LINE = 0.30         # Metal3 signal lines
GW = 0.40           # Metal2 gate wires
GATE_W = 1.0        # input gate wires up to the pins
PAD = 0.50
TIE = 2.5

VEC = tech.rule("Vn_c1")      # via endcap enclosure


def signal_line(c, dev, y1, y2):
    """Middle (D) strip of a small device: Via2 column and a vertical Metal3 line from y1 to y2."""
    s = dev.strips["D"][0]
    x = s.center().x
    c.rect("Metal3", x - LINE / 2, min(y1, s.bottom), x + LINE / 2, max(y2, s.top))
    c.via_column("Via2", x, s.bottom + VEC, s.top - VEC)
    return x


def via2(c, x, y):
    c.rect("Metal2", x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
    c.cuts("Via2", c.rect("Metal3", x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2))


def vwire(c, x, y1, y2, w=GW, layer="Metal2"):
    return c.rect(layer, x - w / 2, min(y1, y2), x + w / 2, max(y1, y2))


def hwire(c, y, x1, x2, w=GW, layer="Metal2"):
    return c.rect(layer, min(x1, x2), y - w / 2, max(x1, x2), y + w / 2)


def tie(c, dev, side, y1, y2, top="Metal4"):
    """Guard ring (bulk) to the Metal4 band overhead through a stack abutting the ring on `side`."""
    x = dev.ring.left - TIE if side < 0 else dev.ring.right
    return c.via_stack("Metal1", top, x, y1, x + TIE, y2)


def xspan(dev):
    return (min(s.left for k in dev.strips for s in dev.strips[k]),
            max(s.right for k in dev.strips for s in dev.strips[k]))


PAD_NETS = {"INP": "INPUT", "INN": "INPUT"}
CORE_PORTS = ("INP", "INN", "OUT", "VBP")
COL_IN = 3.5        # input columns this far inside the core's outer edges (clear of the ESD and the core's devices)
COL_W = 1.0


def define(c):
    W = c.t.WIDTH
    c.slots(2)
    c.rails()
    core = c.place(_core, W / 2, name="CORE", cellname="lvds_rx_core", nets={p: p for p in CORE_PORTS})
    c.export_pins(core)
    # the route height: the middle of the Metal4 gap above the top VSSIO band (free of rails on Metal3-TopMetal1)
    top_vssio = max(y2 for (_, y2) in c.t.RAILS["VSSIO"]["Metal4"])
    above = min(y1 for bands in c.t.RAILS.values() for (y1, _) in bands.get("Metal4", ()) if y1 > top_vssio)
    yr = (top_vssio + above) / 2
    for slot, net, xg in ((0, "INP", XC - X_PAIR), (1, "INN", XC + X_PAIR)):
        xcol = W / 2 + (COL_IN if slot == 0 else W - COL_IN)
        xgate = W / 2 + xg
        c.rect("Metal2", xcol - COL_W / 2, 0.0, xcol + COL_W / 2, yr + 1.0)
        for x in (xcol, xgate):
            c.via_stack("Metal2", "Metal4", x - 1.0, yr - 1.0, x + 1.0, yr + 1.0)
        c.rect("Metal4", min(xcol, xgate), yr - 0.5, max(xcol, xgate), yr + 0.5)
        c.pad_pin(net, slot)
        c.esd(net, slot, mirror=slot == 1)


def _core(c):
    W, H = c.t.WIDTH, c.t.HEIGHT
    c.rails()
    ya = sum(c.rail_band("VDDIO", "Metal4", 0)) / 2          # 78.75: tail, pair, P7
    yb = sum(c.rail_band("VDDIO", "Metal4", 1)) / 2          # 106.25: M6
    yn = sum(c.rail_band("VSSIO", "Metal4", 1)) / 2          # 47.25: nmos row
    yvdd = 148.0                                             # VDD band 140-155.8
    yvss = 170.0                                             # VSS band 162.2-178
    xl, xr = XC - X_PAIR, XC + X_PAIR

    io = dict(s="VSSIO", b="VSSIO")
    pio = dict(s="VDDIO", b="VDDIO")
    mt = c.mos("MT", at=(XC, ya), d="TAIL", g="VBP", outer="S", **pio, **MT)
    m1 = c.mos("M1", at=(xl, ya), d="X1", g="INP", s="TAIL", b="VDDIO", outer="S", **MP)
    m2 = c.mos("M2", at=(xr, ya), d="X2", g="INN", s="TAIL", b="VDDIO", outer="S", **MP)
    m3 = c.mos("M3", at=(xl, yn), d="X1", g="X1", outer="S", **io, **ML)
    m4 = c.mos("M4", at=(xr, yn), d="X2", g="X1", outer="S", **io, **ML)
    m5 = c.mos("M5", at=(X_GAIN, yn), d="Y", g="X2", outer="S", **io, **M5)
    m6 = c.mos("M6", at=(X_GAIN, yb), d="Y", g="VBP", outer="S", **pio, **M6)
    n7 = c.mos("N7", at=(X_INV, yn), d="Z", g="Y", outer="S", **io, **N7)
    p7 = c.mos("P7", at=(X_INV, ya), d="Z", g="Y", outer="S", **pio, **P7)
    p8 = c.mos("P8", at=(X_INV, yvdd), d="W", g="Z", s="VDD", b="VDD", outer="S", **P8)
    n8 = c.mos("N8", at=(X_INV, yvss), d="W", g="Z", s="VSS", b="VSSIO", outer="S", **N8)
    p9 = c.mos("P9", at=(X_GAIN, yvdd), d="OUT", g="W", s="VDD", b="VDD", outer="S", **P9)
    n9 = c.mos("N9", at=(X_GAIN, yvss), d="OUT", g="W", s="VSS", b="VSSIO", outer="S", **N9)

    # ---- lower VDDIO row: lower half of the strips = MT source (VDDIO) / pair drains, upper half = TAIL
    lo = max(s.bottom for d in (mt, m1, m2) for s in d.strips["S"])
    hi = min(s.top for d in (mt, m1, m2) for s in d.strips["S"])
    x1, x2 = xspan(m1)[0], xspan(m2)[1]
    c.strap(mt, "D", ya + 0.5, hi, x1=x1, x2=x2)                  # TAIL bar across the pair
    c.strap(m1, "S", ya + 0.5, hi, x1=x1, x2=x2)
    c.strap(m2, "S", ya + 0.5, hi, x1=x1, x2=x2)
    c.cuts("Via3", c.strap(mt, "S", lo, ya - 0.5))                 # MT source up into VDDIO
    xb1 = c.strap(m1, "D", lo, ya - 0.5)                           # X1 bar
    xb2 = c.strap(m2, "D", lo, ya - 0.5)                           # X2 bar
    for side in (-1, +1):
        tie(c, mt, side, ya - 5.0, ya - 2.0)
    tie(c, m1, -1, ya + 2.0, ya + 5.0)
    tie(c, m2, +1, ya + 2.0, ya + 5.0)

    # ---- M6 (upper VDDIO row): source upper half into VDDIO, drain lower half = Y
    lo6, hi6 = m6.strips["S"][0].bottom, m6.strips["S"][0].top
    c.cuts("Via3", c.strap(m6, "S", yb + 0.5, hi6))
    c.strap(m6, "D", lo6, yb - 0.5)
    for side in (-1, +1):
        tie(c, m6, side, yb + 2.0, yb + 5.0)

    # ---- small devices: outer strips to the supply overhead, bulk ties
    for d in (m3, m4, m5, n7, p7, p8, n8, p9, n9):
        c.supply_strips(d, "S")
    for d, side in ((m3, -1), (m4, +1), (m5, -1), (n7, +1), (p7, -1), (p8, +1), (p9, +1)):
        y = d.ring.center().y
        tie(c, d, side, y - 1.5, y + 1.5)
    # nmos on VSS: substrate ties to VSSIO (the p-substrate is one net) through Metal2 down to the VSSIO band
    v1, v2 = c.rail_band("VSSIO", "Metal4", 2)
    for d in (n8, n9):
        r = d.ring
        xs = r.left - TIE
        c.via_stack("Metal1", "Metal2", xs, r.center().y - 1.5, r.left, r.center().y + 1.5)
        c.rect("Metal2", xs, (v1 + v2) / 2, xs + 1.0, r.center().y)
        c.via_stack("Metal2", "Metal4", xs, (v1 + v2) / 2 - 1.5, xs + TIE, (v1 + v2) / 2 + 1.5)

    # ---- X1 / X2: Metal3 from the mirror drains up into the pair's drain bars
    signal_line(c, m3, m3.strips["D"][0].bottom, xb1.bottom + 0.5)
    signal_line(c, m4, m4.strips["D"][0].bottom, xb2.bottom + 0.5)
    # M3 diode: X1 line onto its top gate bar; both mirror gates joined along their bottom gate bars
    via2(c, xl, m3.gates[0].bottom + PAD / 2)
    c.rect("Metal2", m3.gates[1].left, m3.gates[1].bottom, m4.gates[1].right, m3.gates[1].top)
    # X2 -> M5 gate
    yx2 = m4.gates[0].top + 2.4
    via2(c, xr, yx2)
    hwire(c, yx2, xr, X_GAIN)
    vwire(c, X_GAIN, m5.gates[0].bottom, yx2)

    # ---- Y: M5 drain up into M6's drain bar; over to the N7/P7 gates
    signal_line(c, m5, m5.strips["D"][0].bottom, lo6 + 0.5)
    yy = 64.0
    via2(c, X_GAIN, yy)
    hwire(c, yy, X_GAIN, X_INV)
    vwire(c, X_INV, n7.gates[0].bottom, p7.gates[1].top)

    # ---- Z: N7/P7 drains, up to the level-down gates
    yz = p8.box.bottom - 1.0
    signal_line(c, n7, n7.strips["D"][0].bottom, p7.strips["D"][0].top)
    signal_line(c, p7, p7.strips["D"][0].bottom, yz)
    via2(c, X_INV, yz)
    vwire(c, X_INV, yz, p8.gates[1].top)
    vwire(c, X_INV, p8.gates[0].bottom, n8.gates[1].top)

    # ---- W: level-down drains -> lv inverter gates
    yw = (yvdd + yvss) / 2 + 0.5
    signal_line(c, p8, p8.strips["D"][0].bottom, n8.strips["D"][0].top)
    signal_line(c, n8, n8.strips["D"][0].bottom, n8.strips["D"][0].top)
    xv = X_GAIN + 2.5
    hwire(c, yw, X_INV, xv, w=LINE, layer="Metal3")
    via2(c, xv, yw)
    hwire(c, yw, xv, X_GAIN)
    vwire(c, X_GAIN, p9.gates[0].bottom, n9.gates[1].top)

    # ---- OUT: lv inverter drains up to the core-edge pin
    yo = H - 2.5
    signal_line(c, p9, p9.strips["D"][0].bottom, n9.strips["D"][0].top)
    signal_line(c, n9, n9.strips["D"][0].bottom, yo)
    via2(c, X_GAIN, yo)
    pin = c.edge_pin("OUT", X_GAIN, 1.0, direction="OUTPUT")
    c.rect("Metal2", min(pin.left, X_GAIN - PAD / 2), yo - PAD / 2, max(pin.right, X_GAIN + PAD / 2), pin.top)

    # ---- inputs: gate wires straight up from the pair's top gate bars to symmetric edge pins
    for net, dev, x in (("INP", m1, xl), ("INN", m2, xr)):
        pin = c.edge_pin(net, x, GATE_W, direction="INPUT", symmetric=True)
        c.rect("Metal2", x - GATE_W / 2, dev.gates[0].bottom, x + GATE_W / 2, pin.bottom)

    # ---- VBP: own bias slot, dropped onto the MT and M6 top gate bars
    sb = c.bias("VBP", VBP_SLOT, drops=[XC, X_GAIN])
    for dev, x in ((mt, XC), (m6, X_GAIN)):
        c.rect("Metal2", x - GATE_W / 2, dev.gates[0].bottom, x + GATE_W / 2, sb.bottom + 0.5)
