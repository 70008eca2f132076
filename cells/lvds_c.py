"""lvds_c: current-reuse LVDS driver "C" (two output ports U and D, one supply current), 3.3 V thick-oxide devices.

Paper: shared/seeds/001_48548f6eac7af9a7.txt (Tanoi and Endoh, "A 3-mW/Gbps 1.8-V current-reuse LVDS driver with
30 % power reduction using vertical MOSFETs"), Fig. 1(c), driver "C" = the proposed topology with planar MOSFETs.

Reading of Fig. 1(c) (only the paper's text is available, not the figure; this is our reading of it):
- "Since the U-port current is reused in D-port, the power consumption is reduced to approximately half": the U-port
  switch cell (an H-bridge) and the D-port switch cell are stacked between VDDIO and VSSIO, so the one loop current
  flows first through the U-port load and then through the D-port load. The U-port load (100 ohm, R_L of
  section 3) sits across OUTUP/OUTUN in the upper half of the stack, the D-port load across OUTDP/OUTDN in the
  lower half; the node between the two switch cells is MID.
- "cascaded current mirror with shared MOSFET ... M4, M5 are shared with the current mirror and the switch cell
  (SW cell), the V_DD is reduced equal to V_s": the output branch of the NMOS current mirror (MSK, gate VBN) has no
  cascode device of its own; its cascode devices are the D-port switch cell's NMOS pair (our MNDP/MNDN = the paper's
  M4/M5), which sit right on the mirror's output node BOT. One device drop (V_s) less in the stack than a mirror +
  cascode + switch (the paper's Fig. 2(a) vs 2(b)). Electrically (and for LVS) the branch is the sink MSK with the
  two D-port NMOS switches on its drain.
- "we use the NMOS source follower in the down-side loop for stable operation": an NMOS follower MSF from VDDIO onto
  MID (gate VCM, a bias input). It fixes MID, i.e. the split of VDDIO between the two ports, and supplies the
  difference between the mirror's sink current (slightly larger) and the upper current source MCS's current: the
  two current sources in series would otherwise leave MID undetermined (and an NMOS follower can only source, hence
  I_sink > I_source by design).
- The top of the stack is a PMOS current source MCS (gate VBP, a bias input) as in driver A (cells/lvds_tx.py), so
  the U-port current does not depend on the switch resistances; the U-port common mode is then set by MID.

    MCS   PMOS  TOP   <- VDDIO   gate VBP   U-port current source (I_U)
    MPUP  PMOS  OUTUP <- TOP     gate DN    } U-port switch cell: DP high -> MPUP, MNUN on,
    MPUN  PMOS  OUTUN <- TOP     gate DP    }   TOP -> OUTUP -> R_L(U) -> OUTUN -> MID
    MNUP  NMOS  OUTUP -> MID     gate DN    }
    MNUN  NMOS  OUTUN -> MID     gate DP    }
    MSF   NMOS  VDDIO -> MID     gate VCM   source follower in the down-side loop, bulk VSSIO
    MPDP  PMOS  OUTDP <- MID     gate DN    } D-port switch cell: DP high -> MPDP, MNDN on,
    MPDN  PMOS  OUTDN <- MID     gate DP    }   MID -> OUTDP -> R_L(D) -> OUTDN -> BOT
    MNDP  NMOS  OUTDP -> BOT     gate DN    } shared: switch and cascode of the mirror (paper's M4/M5)
    MNDN  NMOS  OUTDN -> BOT     gate DP    }
    MSK   NMOS  BOT   -> VSSIO   gate VBN   current-mirror output (I_M), its diode input outside the cell
Both ports carry the same data (DP/DN, 0 / 3.3 V, cells/lshift.py); OUTUP and OUTDP are the true outputs.

Numbers from the paper (section 3): V_DD = 1.8 V, R_L = 100 ohm, V_OD target 200 mV, mirror ratio 40 with
I_M = 40 I_B = 2.5 mA, reference common modes V_RU = 3 V_DD / 4 and V_RD = V_DD / 4 (Table I footnote). Here:
VDDIO = 3.3 V (the kit's thick-oxide devices), I_M = 2.5 mA as in the paper (|V_OD| = 250 mV into 100 ohm, above
the paper's 200 mV target), the mirror input I_B = I_M / 40 lives in the bias generator outside the cell. We do not
use 3.5 mA (LVDS standard, lvds_tx): with the kit's weak hv PMOS the stack of source + 2 switch cells + sink did not
keep both sources saturated at 3.5 mA in the ss corner (first schematic trial, MNU 80 um, MPD 320 um, VDDIO 3.3 V:
VOD_U 0.27-0.34 V, BOT down to 0.39 V).

Sizing (ngspice, hv models; sim/lvds_c_dc.spice on build/lvds_c.spice, bias as described there; the stack is
VDDIO -> MCS -> MPU -> R_L(U) -> MNU -> MID -> MPD -> R_L(D) -> MND -> MSK -> VSSIO, so every drop counts):
- MCS 240/0.50 (12 x 20 um), the lvds_tx source: |Vgs| ~1.2 V at 2.5 mA; TOP <= 2.33 V leaves |Vds| >= 0.84 V
  (ss, VDDIO 3.0 V: TOP 2.16 V).
- MPUP/MPUN 160/0.40 (8 x 20 um): gate drive TOP ~2.2 V, drop ~0.15 V.
- MNUP/MNUN 240/0.45 (12 x 20 um): the tight spot of the U port. Their source sits at MID ~1.7 V, so body effect
  raises Vth and the gate overdrive from 3.3 V is small; at 80 um the drop was 0.62 V in ss at VDDIO 3.0 V and it
  pushed MCS out of saturation (VOD_U 0.21-0.23 V); 240 um restores it (VOD_U 0.245 V).
- MSF 40/0.45 (4 x 10 um): carries only I_sink - I_U (tens of uA to ~0.2 mA); MID ~ VCM - 0.95 V (Vth with body
  effect at a 1.7 V source: the effect the paper avoids with vertical MOSFETs).
- MPDP/MPDN 320/0.40 (16 x 20 um): a PMOS with its source at MID ~1.7 V, |Vgs| only ~1.7 V; this width keeps its
  drop ~0.3 V so BOT stays >= 0.95 V (ss, VDDIO 3.0 V).
- MNDP/MNDN 80/0.45 (8 x 10 um): the shared devices, gate 3.3 V over BOT ~1 V, drop ~0.1 V.
- MSK 160/0.80 (8 x 20 um): Vdsat ~0.35 V at 2.5 mA, L above minimum for output resistance.
Measured on the built netlist (tt/ss/ff/sf/fs x VDDIO 3.0/3.3/3.6 V, VCM from the bench's common-mode loop):
|VOD_U| 245-252 mV, |VOD_D| 248-257 mV, TOP <= 2.33 V, BOT >= 0.95 V, driver supply current 2.48-2.57 mA; two lvds_tx
(3.5 mA, |VOD| 350 mV) draw 6.96-7.06 mA (C/2A = 0.36); two lvds_tx biased at the same 2.5 mA (same VOD) draw
~5.0-5.1 mA (C/2A = 0.50): the paper's "approximately half". 1 Gb/s into 100 ohm + 1 pF per output (tt, 3.3 V):
+-247 / +-251 mV, -150 -> +150 mV in 60-90 ps. Common modes (tt, 3.3 V): U 1.90 V, D 1.42 V, i.e. the paper's
V_RU = 3 V_DD / 4 and V_RD = V_DD / 4 (2.48 / 0.83 V here) are NOT reached: the ports are only ~0.5 V apart because
the whole span is MNU + MPD drops + VOD; a wider split needs a drop element between the ports (not built).

Layout (four rows, each under a Metal4 supply band of the template, the stack order top to bottom):
  y 106 (VDDIO band 1): MPUP | MCS | MPUN        TOP bar lower half, MCS source up through Via3
  y  79 (VDDIO band 0): MPDP | MSF | MPDN        MID bar lower half, MSF drain up through Via3 into VDDIO
  y  47 (VSSIO band 1): MNUP |     | MNUN        MID bar upper half (6 um), two Metal3 plates up to the y 79 bar
  y  20 (VSSIO band 0): MNDP | MSK | MNDN        BOT bar lower half, MSK source up through Via3
The P-port half (gate DN, OUTUP, OUTDP) on the left, its mirror image on the right; MCS/MSF/MSK on the centre line.
Outputs leave on Metal2 trunks at the cell sides (OUTD outer, OUTU inner) up to the core edge; gates DN/DP are one
Metal2 column per side joining the four switches' gate bars (the devices' conn_gates poly joins each device's top
and bottom gate bars), up to the core edge. Bias: VBN slot 0 (y 3.5), VCM slot 1 (y 63), VBP slot 3 (y 137), each
its own TopMetal2 strap dropped on the centre line. MSF's guard ring (VSSIO) goes down on Metal2 to Metal4 of the
VSSIO band at y 60 beside the MID plates. No in-cell Metal3 at x < template.SUPPLY_COLUMN_KEEPOUT or its mirror.
"""

from asdrvck import tech  # noqa: F401

# ---- paper (section 3) and this design
I_M = 2.5e-3            # A, the paper's I_M (= 40 I_B)
R_L = 100.0             # ohm, the paper's load per port
MIRROR_RATIO = 40       # the paper's I_M / I_B

MCS = dict(model="sg13_hv_pmos", w=20.0, l=0.50, nf=12)     # 240 um
MPU = dict(model="sg13_hv_pmos", w=20.0, l=0.40, nf=8)      # 160 um
MNU = dict(model="sg13_hv_nmos", w=20.0, l=0.45, nf=12)     # 240 um
MSF = dict(model="sg13_hv_nmos", w=10.0, l=0.45, nf=4)      # 40 um
MPD = dict(model="sg13_hv_pmos", w=20.0, l=0.40, nf=16)     # 320 um
MND = dict(model="sg13_hv_nmos", w=10.0, l=0.45, nf=8)      # 80 um
MSK = dict(model="sg13_hv_nmos", w=20.0, l=0.80, nf=8)      # 160 um

SW_DX = 20.0                 # switch columns at W/2 -+ SW_DX (gate wires run on these x)
TRUNK_W = 2.0                # 2.5 mA at 2 mA/um (tech LEF DCCURRENTDENSITY) -> 1.25 um needed
TRUNK_D, TRUNK_U = 7.0, 10.5  # trunk centres, left side (right side mirrored)
GATE_W = 1.0
TIE = 2.5
PLATE_DX, PLATE_W = 5.0, 4.0  # MID plates centred at W/2 -+ PLATE_DX
MID3_H = 6.0                  # row-3 MID bar height: clear of the MSF ring wires' Metal3 landing at y 56-59.5
SFTIE_X = 30.0                # MSF guard-ring wire centre x (left; right mirrored)
VBN_SLOT, VCM_SLOT, VBP_SLOT = 0, 1, 3

SYMMETRY = "y"


def _ylim(devs, term):
    lo = max(s.bottom for d in devs for s in d.strips[term])
    hi = min(s.top for d in devs for s in d.strips[term])
    return lo, hi


def _xspan(dev):
    return (min(s.left for k in dev.strips for s in dev.strips[k]),
            max(s.right for k in dev.strips for s in dev.strips[k]))


def _tie(c, dev, side, y1, y2, top="Metal4"):
    x = dev.ring.left - TIE if side < 0 else dev.ring.right
    return c.via_stack("Metal1", top, x, y1, x + TIE, y2)


def define(c):
    W = c.t.WIDTH
    xc = W / 2
    c.rails()
    y1 = sum(c.rail_band("VDDIO", "Metal4", 1)) / 2     # 106.25
    y2 = sum(c.rail_band("VDDIO", "Metal4", 0)) / 2     # 78.75
    y3 = sum(c.rail_band("VSSIO", "Metal4", 1)) / 2     # 47.25
    y4 = sum(c.rail_band("VSSIO", "Metal4", 0)) / 2     # 19.75
    vss_top = c.rail_band("VSSIO", "Metal4", 1)[1]      # 60

    mcs = c.mos("CS", at=(xc, y1), d="TOP", g="VBP", s="VDDIO", b="VDDIO", **MCS)
    msf = c.mos("SF", at=(xc, y2), d="VDDIO", g="VCM", s="MID", b="VSSIO", **MSF)
    msk = c.mos("SK", at=(xc, y4), d="BOT", g="VBN", s="VSSIO", b="VSSIO", **MSK)
    half = {}
    for side, sign, gate, ou, od in (("P", -1, "DN", "OUTUP", "OUTDP"), ("N", +1, "DP", "OUTUN", "OUTDN")):
        x = xc + sign * SW_DX
        half[side] = dict(
            sign=sign, gate=gate, ou=ou, od=od, x=x,
            pu=c.mos(f"PU{side}", at=(x, y1), d=ou, g=gate, s="TOP", b="VDDIO", **MPU),
            pd=c.mos(f"PD{side}", at=(x, y2), d=od, g=gate, s="MID", b="VDDIO", **MPD),
            nu=c.mos(f"NU{side}", at=(x, y3), d=ou, g=gate, s="MID", b="VSSIO", **MNU),
            nd=c.mos(f"ND{side}", at=(x, y4), d=od, g=gate, s="BOT", b="VSSIO", **MND))
    hp, hn = half["P"], half["N"]
    ko = c.t.SUPPLY_COLUMN_KEEPOUT

    def out_bar(h, dev, y_lo, y_hi, trunk_x):
        """drain strap of a switch out to its trunk on the cell side (Metal3)"""
        t1, t2 = trunk_x - TRUNK_W / 2, trunk_x + TRUNK_W / 2
        dx1, dx2 = _xspan(dev)
        bx1, bx2 = (max(t1, ko), dx2) if h["sign"] < 0 else (dx1, min(t2, W - ko))
        return c.strap(dev, "D", y_lo, y_hi, x1=bx1, x2=bx2)

    def tx(h, x):
        return x if h["sign"] < 0 else W - x

    # ---- row 1: TOP bar (lower half) across MPUP-MCS-MPUN; MCS source (upper half) into VDDIO; U drains out
    lo, hi = _ylim([mcs, hp["pu"], hn["pu"]], "S")
    x1, x2 = _xspan(hp["pu"])[0], _xspan(hn["pu"])[1]
    c.strap(mcs, "D", lo, y1 - 0.5, x1=x1, x2=x2)
    for h in (hp, hn):
        c.strap(h["pu"], "S", lo, y1 - 0.5, x1=x1, x2=x2)
    c.cuts("Via3", c.strap(mcs, "S", y1 + 0.5, hi))
    for side in (-1, +1):
        _tie(c, mcs, side, y1 + 2.0, y1 + 5.0)
    bars_u = {}
    for h in (hp, hn):
        bars_u[h["ou"]] = [out_bar(h, h["pu"], y1 + 0.5, hi, tx(h, TRUNK_U))]
        _tie(c, h["pu"], -h["sign"], y1 + 2.0, y1 + 5.0)

    # ---- row 2: MID bar (lower half) across MPDP-MSF-MPDN; MSF drain (upper half) into VDDIO; D drains out
    lo, hi = _ylim([msf, hp["pd"], hn["pd"]], "S")
    x1, x2 = _xspan(hp["pd"])[0], _xspan(hn["pd"])[1]
    mid2 = c.strap(msf, "S", lo, y2 - 0.5, x1=x1, x2=x2)
    for h in (hp, hn):
        c.strap(h["pd"], "S", lo, y2 - 0.5, x1=x1, x2=x2)
    c.cuts("Via3", c.strap(msf, "D", y2 + 0.5, hi))
    bars_d = {}
    for h in (hp, hn):
        bars_d[h["od"]] = [out_bar(h, h["pd"], y2 + 0.5, hi, tx(h, TRUNK_D))]
        _tie(c, h["pd"], -h["sign"], y2 + 1.5, y2 + 4.5)
    # MSF guard ring (VSSIO): Metal1-Metal2 beside the ring, Metal2 down to the VSSIO Metal4 band at y 60
    for side in (-1, +1):
        t = _tie(c, msf, side, msf.ring.bottom + 0.2, msf.ring.bottom + 2.7, top="Metal2")
        wx = xc + side * (xc - SFTIE_X)
        far = wx - 1.25 if side < 0 else wx + 1.25
        c.rect("Metal2", far, t.bottom, t.right if side < 0 else t.left, t.top)
        c.rect("Metal2", wx - 1.25, vss_top - 4.0, wx + 1.25, t.top)
        c.via_stack("Metal2", "Metal4", wx - 1.25, vss_top - 4.0, wx + 1.25, vss_top - 0.5)

    # ---- row 3: MID bar (upper half) across MNUP-MNUN, plates up to the row-2 MID bar; U drains out (lower half)
    lo, hi = _ylim([hp["nu"], hn["nu"]], "S")
    x1, x2 = _xspan(hp["nu"])[0], _xspan(hn["nu"])[1]
    mid3 = None
    for h in (hp, hn):
        mid3 = c.strap(h["nu"], "S", y3 + 0.5, min(hi, y3 + MID3_H), x1=x1, x2=x2)
        bars_u[h["ou"]].append(out_bar(h, h["nu"], lo, y3 - 0.5, tx(h, TRUNK_U)))
        _tie(c, h["nu"], -h["sign"], lo + 0.5, lo + 3.5)
    for side in (-1, +1):
        px = xc + side * PLATE_DX
        c.rect("Metal3", px - PLATE_W / 2, mid3.bottom, px + PLATE_W / 2, mid2.top)

    # ---- row 4: BOT bar (lower half) across MNDP-MSK-MNDN; MSK source (upper half) into VSSIO; D drains out
    lo, hi = _ylim([msk, hp["nd"], hn["nd"]], "S")
    x1, x2 = _xspan(hp["nd"])[0], _xspan(hn["nd"])[1]
    c.strap(msk, "D", lo, y4 - 0.5, x1=x1, x2=x2)
    for h in (hp, hn):
        c.strap(h["nd"], "S", lo, y4 - 0.5, x1=x1, x2=x2)
    c.cuts("Via3", c.strap(msk, "S", y4 + 0.5, hi))
    for side in (-1, +1):
        _tie(c, msk, side, y4 + 2.0, y4 + 5.0)
    for h in (hp, hn):
        bars_d[h["od"]].append(out_bar(h, h["nd"], y4 + 0.5, hi, tx(h, TRUNK_D)))
        _tie(c, h["nd"], -h["sign"], y4 + 1.0, y4 + 4.0)

    # ---- output trunks (Metal2) from the lowest bar up to the core-edge pin
    for h in (hp, hn):
        for net, bars, x in ((h["ou"], bars_u[h["ou"]], tx(h, TRUNK_U)), (h["od"], bars_d[h["od"]], tx(h, TRUNK_D))):
            pin = c.edge_pin(net, x, TRUNK_W, symmetric=True)
            trunk = c.rect("Metal2", x - TRUNK_W / 2, min(b.bottom for b in bars), x + TRUNK_W / 2, pin.bottom)
            for b in bars:
                c.cuts("Via2", trunk & b)

    # ---- gates: one Metal2 column per side, between the rows, joining the switches' gate bars
    for h in (hp, hn):
        g1, g2 = h["x"] - GATE_W / 2, h["x"] + GATE_W / 2
        c.rect("Metal2", g1, h["nd"].gates[0].bottom, g2, h["nu"].gates[1].top)
        c.rect("Metal2", g1, h["nu"].gates[0].bottom, g2, h["pd"].gates[1].top)
        c.rect("Metal2", g1, h["pd"].gates[0].bottom, g2, h["pu"].gates[1].top)
        gpin = c.edge_pin(h["gate"], h["x"], GATE_W, symmetric=True, direction="INPUT")
        c.rect("Metal2", g1, h["pu"].gates[0].bottom, g2, gpin.bottom)

    # ---- bias: own TopMetal2 slots, dropped on the centre line
    g1, g2 = xc - GATE_W / 2, xc + GATE_W / 2
    sb = c.bias("VBN", VBN_SLOT, drops=[xc])
    c.rect("Metal2", g1, sb.bottom, g2, msk.gates[1].top)
    sb = c.bias("VCM", VCM_SLOT, drops=[xc])
    c.rect("Metal2", g1, sb.bottom, g2, msf.gates[1].top)
    sb = c.bias("VBP", VBP_SLOT, drops=[xc])
    c.rect("Metal2", g1, mcs.gates[0].bottom, g2, sb.top)
