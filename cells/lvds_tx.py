"""lvds_tx: conventional current-steering LVDS driver, 3.3 V thick-oxide devices.

Topology: driver "A", Fig. 1(a) of shared/seeds/001_48548f6eac7af9a7.txt (Tanoi and Endoh, "A 3-mW/Gbps 1.8-V
current-reuse LVDS driver"): a PMOS current source from VDDIO to TOP, an H-bridge of four switches between TOP
and BOT, and an NMOS current sink from BOT to VSSIO.

    MCS  PMOS  TOP  <- VDDIO   gate VBP   current source
    MPP  PMOS  OUTP <- TOP     gate DN    } DP high (DN low): MPP and MNN on, current flows
    MPN  PMOS  OUTN <- TOP     gate DP    } TOP -> OUTP -> load -> OUTN -> BOT, so OUTP is high
    MNP  NMOS  OUTP -> BOT     gate DN
    MNN  NMOS  OUTN -> BOT     gate DP
    MSK  NMOS  BOT  -> VSSIO   gate VBN   current sink

The paper runs its drivers at 1.8 V with I_M = 2.5 mA into a 100 ohm R_L (section 3). Here the target is the LVDS
standard's (TIA/EIA-644, a standard value, not from the paper) 3.5 mA loop current into a 100 ohm differential load,
i.e. |VOD| = 350 mV around a 1.2 V common mode, with the kit's 3.3 V devices (sg13_hv_pmos L >= 0.40, sg13_hv_nmos L
>= 0.45) and 0 / 3.3 V gate drive on DP/DN. The common mode is set by the bias generator outside the cell (VBN from
a common-mode loop; the paper rates its drivers by that feedback error, V_cmd.err, Fig. 6(b)); bias never rides a
shared rail: VBP and VBN each have their own TopMetal2 bias slot of the template (VBN slot 1, y 63; VBP slot 3, y
137), dropped on the centre line. Slot 1 sits 3.5 um from the 22.5 um wide TopMetal2
rails, so the template draws it shorter than TM2.bR's 50 um parallel run (template.bias_strap).

Sizing (sim/lvds_tx_dc.spice, ngspice, hv models, 3.5 mA reference into a diode replica of MCS for VBP, an ideal
common-mode loop on VBN holding 1.2 V; on the built netlist, tt/ss/ff/sf/fs at VDDIO 3.0/3.3/3.6 V: VOD 346-355 mV,
TOP <= 2.04 V, BOT >= 0.81 V; 1 Gb/s into 100 ohm + 1 pF per side, tt: +-351 mV, 20-80 % (+-200 mV) in 64 ps):
- MCS 240/0.50 (12 x 20 um): the hv PMOS is weak (~20 uA/um at |Vgs| 1.3 V). At 3.5 mA it needs |Vgs| ~ 1.3 V,
  leaving |Vds| >= 1.09 V (ss, VDDIO 3.0 V) against TOP ~1.9 V, so it stays saturated; L a little above minimum
  for output resistance (VOD moves 1.5 % from VDDIO 3.0 to 3.6 V).
- MPP/MPN 160/0.40 (8 x 20 um): their gate drive is only TOP (~1.9 V) since the gate goes to 0 V; 160 um keeps
  the drop TOP - OUTP ~0.5 V, which is the headroom MCS needs.
- MNP/MNN 40/0.45 (4 x 10 um): gate at 3.3 V over a source at ~0.8 V, drop OUTN - BOT ~0.18 V.
- MSK 120/0.80 (8 x 15 um): |Vgs| ~1.3 V, Vdsat ~0.5 V < BOT ~0.8 V (ss, VDDIO 3.0 V: 0.817 V), L above minimum for
  output resistance.

Layout: the OUTP half (MPP, MNP, pins OUTP and DN) on the left, the OUTN half its mirror image on the right;
MCS and MSK on the centre line. PMOS row under the lower VDDIO rail band, NMOS row under the middle VSSIO band:
sources to the supply through Via3 into the Metal4 band straight above, guard rings (bulk) through Metal1-Metal4
stacks. TOP and BOT are Metal3 bars across their row. OUTP/OUTN: Metal2 trunks (2 um: 2 mA/um tech LEF
DCCURRENTDENSITY x 2 um = 4 mA >= 3.5 mA) at the cell sides up to the core edge. Gates: Metal2 straight up from
the switches' gate bars. Only the pin boxes at the core edge sit on the Metal2 track grid, which is 0.16 um off
mirror symmetry (0.48 um pitch, 80 um cell); all other shapes are exact mirror images.
"""

from asdrvck import tech

MCS = dict(model="sg13_hv_pmos", w=20.0, l=0.50, nf=12)     # 240 um
MSW_P = dict(model="sg13_hv_pmos", w=20.0, l=0.40, nf=8)    # 160 um
MSW_N = dict(model="sg13_hv_nmos", w=10.0, l=0.45, nf=4)    # 40 um
MSK = dict(model="sg13_hv_nmos", w=15.0, l=0.80, nf=8)      # 120 um

SW_DX = 20.0        # switch centres at W/2 -+ SW_DX
TRUNK_X = 7.2       # OUTP trunk centre (OUTN at W - TRUNK_X)
TRUNK_W = 2.0       # 3.5 mA at 2 mA/um
GATE_W = 1.0
VBN_SLOT, VBP_SLOT = 1, 3
TIE = 2.5           # width of the guard-ring-to-rail stacks


def _ylim(devs, term):
    """y range common to the `term` strips of all devices (for one Metal3 bar across them)."""
    lo = max(s.bottom for d in devs for s in d.strips[term])
    hi = min(s.top for d in devs for s in d.strips[term])
    return lo, hi


def _tie(c, dev, side, y1, y2):
    """Guard ring (bulk) to the Metal4 rail band above, through a stack beside the ring on `side`."""
    x = dev.ring.left - TIE if side < 0 else dev.ring.right
    c.via_stack("Metal1", "Metal4", x, y1, x + TIE, y2)


# P and N halves are mirror images about the vertical centre line: `asdrvck sym --axis y` checks it
SYMMETRY = "y"

# ESD: beside each pad pin the kit's diodevss_4kv (pad -> VSSIO) and diodevdd_4kv (pad -> VDDIO) (Cell.esd), the
# kit pads' own protection (sg13g2_io.cdl: sg13g2_DCNDiode / sg13g2_DCPDiode = 2 x dantenna / dpantenna w=1.26u
# l=27.78u each), in x 5-42 / 118-155, y 4.5-71 (free of the driver core).
# Where each pin comes from: OUTP/OUTN to the pads (y 0) and at the core edge (y 180, probe/termination side);
# DP/DN from the core at y 180 (Metal2 tracks, via a level shifter such as ls_up); VBP and VBN from `bias`
# (cells/bias.py) or VBN from `lvds_cmfb`, on TopMetal2 bias slots 3 (y 136-138, x 42-118) and 1 (y 62-64, x 56-104),
# reachable from above (TopMetal2 is the top layer; no supply metal over them).
# A pad-ring IO cell (cells/template.py, LEF CLASS PAD OUTPUT as the kit's IOPadOut*): OUTP and OUTN each need a
# bond pad, so the cell is two 80 um slots wide with one kit-position pad pin per slot (OUTP in slot 0, OUTN in
# slot 1). The driver itself (_core, 80 um) sits centred on the slot edge, so the cell stays mirror-symmetric;
# its OUTP/OUTN trunks (x 47.2 and 112.8 in the cell) run straight down to the pad pins.
PAD_NETS = {"OUTP": "OUTPUT", "OUTN": "OUTPUT"}
CORE_PORTS = ("OUTP", "OUTN", "DP", "DN", "VBN", "VBP")


def define(c):
    W = c.t.WIDTH
    c.slots(2)
    c.rails()
    core = c.place(_core, W / 2, name="CORE", cellname="lvds_tx_core", nets={p: p for p in CORE_PORTS})
    for net, layer, box, direction, use in core.cell.pins:
        if use not in ("POWER", "GROUND"):
            b = box.transformed(core.trans)
            x1, x2 = b.left, b.right
            if layer in c.t.TRACKS:
                # the core sits at x 40 (not a multiple of the 0.48 um Metal2 pitch): the pin box is the widest box
                # inside the core's pin metal whose centre is on a track (the metal itself is the core's)
                xc = c.t.m2_track_x((x1 + x2) / 2)
                half = min(xc - x1, x2 - xc)
                x1, x2 = xc - half, xc + half
            c.pin(net, layer, x1, b.bottom, x2, b.top, direction=direction, use=use)
    for slot, net in enumerate(("OUTP", "OUTN")):
        # the trunk column from the pad pin up into the core's trunk (its bottom: core.cell.trunk_bottom)
        x = W / 2 + (TRUNK_X if slot == 0 else W - TRUNK_X)
        c.rect("Metal2", x - TRUNK_W / 2, 0.0, x + TRUNK_W / 2, core.cell.trunk_bottom + 1.0)
        c.pad_pin(net, slot)
        c.esd(net, slot, mirror=slot == 1)        # kit diodevss_4kv + diodevdd_4kv beside the pad pin


def _core(c):
    W = c.t.WIDTH
    H = c.t.HEIGHT
    c.rails()
    yp = sum(c.rail_band("VDDIO", "Metal4", 0)) / 2        # PMOS row under the lower VDDIO band
    yn = sum(c.rail_band("VSSIO", "Metal4", 1)) / 2        # NMOS row under the middle VSSIO band
    xc = W / 2

    mcs = c.mos("CS", at=(xc, yp), d="TOP", g="VBP", s="VDDIO", b="VDDIO", **MCS)
    msk = c.mos("SK", at=(xc, yn), d="BOT", g="VBN", s="VSSIO", b="VSSIO", **MSK)
    half = {}
    for side, sign, out, gate in (("P", -1, "OUTP", "DN"), ("N", +1, "OUTN", "DP")):
        x = xc + sign * SW_DX
        mp = c.mos(f"P{side}", at=(x, yp), d=out, g=gate, s="TOP", b="VDDIO", **MSW_P)
        mn = c.mos(f"N{side}", at=(x, yn), d=out, g=gate, s="BOT", b="VSSIO", **MSW_N)
        half[side] = (sign, out, gate, mp, mn)

    # ---- PMOS row: upper half of the strips = VDDIO (MCS source) / OUTx (switch drains), lower half = TOP
    mps = [half["P"][3], half["N"][3]]
    lo, hi = _ylim([mcs] + mps, "S")
    mid = yp
    x1 = min(s.left for s in mps[0].strips["D"])
    x2 = max(s.right for s in mps[1].strips["D"])
    c.strap(mcs, "D", lo, mid - 0.5, x1=x1, x2=x2)                     # TOP bar across the row
    for mp in mps:
        c.strap(mp, "S", lo, mid - 0.5, x1=x1, x2=x2)
    s_bar = c.strap(mcs, "S", mid + 0.5, hi)
    c.cuts("Via3", s_bar)                                               # MCS source up into VDDIO

    # ---- NMOS row: upper half = VSSIO (MSK source) / OUTx (switch drains), lower half = BOT
    mns = [half["P"][4], half["N"][4]]
    lo_n, hi_n = _ylim([msk] + mns, "S")
    x1n = min(s.left for s in mns[0].strips["D"])
    x2n = max(s.right for s in mns[1].strips["D"])
    c.strap(msk, "D", lo_n, yn - 0.5, x1=x1n, x2=x2n)                 # BOT bar across the row
    for mn in mns:
        c.strap(mn, "S", lo_n, yn - 0.5, x1=x1n, x2=x2n)
    s_bar = c.strap(msk, "S", yn + 0.5, hi_n)
    c.cuts("Via3", s_bar)                                               # MSK source down into VSSIO

    # ---- guard rings to their rails: MCS/MSK both sides, switches on the inner side (upper half)
    for dev, y in ((mcs, yp), (msk, yn)):
        for side in (-1, +1):
            _tie(c, dev, side, y + 2.0, y + 5.0)
    for sign, out, gate, mp, mn in half.values():
        _tie(c, mp, -sign, yp + 2.0, yp + 5.0)
        _tie(c, mn, -sign, yn + 1.0, yn + 4.0)

    # ---- outputs: drain bars (upper half) out to a Metal2 trunk at the cell side, up to the core edge
    for sign, out, gate, mp, mn in half.values():
        tx = TRUNK_X if sign < 0 else W - TRUNK_X
        t1, t2 = tx - TRUNK_W / 2, tx + TRUNK_W / 2
        bars = []
        for dev, y, top in ((mp, yp, hi), (mn, yn, hi_n)):
            dx1 = min(s.left for k in dev.strips for s in dev.strips[k])
            dx2 = max(s.right for k in dev.strips for s in dev.strips[k])
            bx1, bx2 = (t1, dx2) if sign < 0 else (dx1, t2)
            bar = c.strap(dev, "D", y + 0.5, top, x1=bx1, x2=bx2)
            bars.append(bar)
        pin = c.edge_pin(out, tx, TRUNK_W, symmetric=True)
        y_bot = bars[1].bottom
        c.trunk_bottom = y_bot
        trunk = c.rect("Metal2", t1, y_bot, t2, pin.bottom)
        for bar in bars:
            c.cuts("Via2", trunk & bar)

        # gates: NMOS top gate bar up to the PMOS bottom gate bar, PMOS top gate bar up to the core edge
        gx = mp.box.center().x
        g1, g2 = gx - GATE_W / 2, gx + GATE_W / 2
        c.rect("Metal2", g1, mn.gates[0].bottom, g2, mp.gates[1].top)
        gpin = c.edge_pin(gate, gx, GATE_W, symmetric=True)
        c.rect("Metal2", g1, mp.gates[0].bottom, g2, gpin.bottom)

    # ---- bias: own TopMetal2 slots, dropped on the centre line onto the gate bars
    sb = c.bias("VBN", VBN_SLOT, drops=[xc])
    c.rect("Metal2", xc - GATE_W / 2, msk.gates[0].bottom, xc + GATE_W / 2, sb.bottom + 0.5)
    sb = c.bias("VBP", VBP_SLOT, drops=[xc])
    c.rect("Metal2", xc - GATE_W / 2, mcs.gates[0].bottom, xc + GATE_W / 2, sb.bottom + 0.5)
