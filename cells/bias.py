"""bias: bias generator for lvds_tx, 3.3 V thick-oxide devices: IREF in, VBP and VBN out on their own bias straps.

Reference: IREF, a current INTO the cell from a chip-level reference (assumed 100 uA, sunk by MNR to VSSIO).
100 uA is a usual value for a reference distributed across a chip: large enough that the gate node it sets is
stiff against coupling and leakage, small enough that the whole bias costs 300 uA next to the driver's 3.5 mA, and
it gives a plain 1:35 mirror ratio to lvds_tx's current source.

Circuit (all nf = 2, sg13_hv_* on VDDIO/VSSIO):
    MNR  NMOS  IREF diode (d = g = IREF)        2 x 5.0  / 1.0   takes IREF
    MN1  NMOS  d VBP, g IREF                    2 x 5.0  / 1.0   1:1 copy of IREF -> 100 uA into MPD
    MPD  PMOS  VBP diode (d = g = VBP)          2 x 3.43 / 0.50  = lvds_tx MCS (240 / 0.50) / 35: MCS carries
                                                                  35 x 100 uA = 3.5 mA (same L, W ratio 240/6.86)
    MP2  PMOS  d VBN, g VBP                     2 x 3.43 / 0.50  a replica of MCS/35: 100 uA into MND
    MND  NMOS  VBN diode (d = g = VBN)          2 x 1.55 / 0.80  lvds_tx MSK (120 / 0.80) / 38.7

VBN and the common mode (honest statement): lvds_tx's docstring expects VBN from a common-mode loop; this first
bias cell has none, it makes VBN with a plain mirror. Source MCS and sink MSK are then two current sources in
series; the common mode settles where their currents agree through their output resistances, which is steep. VBN is
derived from VBP (MP2 is a replica of MCS), not from IREF, so the sink tracks the source over process and supply.
MND is 3.1 um rather than the 3.43 um of an exact 1:35 copy, measured (sim/bias_lvds_dc.spice): with MND 3.0 um the
sink is about equal to the source (tt: CM 1.33 V, knife-edge: 2.9 um gives 1.02 V, 3.2 um 2.05 V); with 3.1 um
the sink sits slightly BELOW the source (standalone copies, MCS at TOP 1.9 V and MSK at BOT 0.9 V: sink/source
0.962-0.979 over corners and VDDIO, tt 3.3 V 3.39 / 3.50 mA), so the sink sets the loop current
and MCS gives way into the top of its range: tt CM ~1.70 V, VOD 347 mV; over tt/ss/ff/sf/fs and VDDIO 3.0-3.6 V
CM 1.56-1.79 V, VOD 335-357 mV. That CM is above the TIA/EIA-644 offset window (1.125-1.375 V) but inside a
receiver's input range. Random mismatch (mos_tt_mismatch, 40 draws, seed 7) moves it a lot: CM sigma 0.30 V,
1.09-2.27 V, VOD 332-361 mV -- the loop current stays within ~5 %, the common mode is not controlled. A common-mode loop (the
driver's docstring) or a full replica of the driver with an amplifier is the next step, not done here.

Layout: NMOS row under the middle VSSIO Metal4 band (MNR x 20, MN1 x 32, MND x 56), PMOS row under the lower VDDIO
band (MPD x 32 over MN1, MP2 x 56 over MND). In every device the two outer diffusion strips are the source (on the
supply: Metal3 pads, Via2 and Via3 into the Metal4 band straight above) and the middle strip is the drain. Drains
MN1->MPD (VBP) and MP2->MND (VBN) are vertical Metal3 lines; diodes are a Metal2 bridge from the middle strip to the
top gate bar; gates are joined on Metal2 along the top gate bars. Guard rings (bulk) to the band above through a
Metal1-Metal4 stack on the ring side away from the gate wires. Outputs: VBN on bias slot 1 (y 63) and VBP on slot 3
(y 137), the slots lvds_tx uses, each dropped onto its own net; IREF leaves on a Metal2 core-edge pin at x 20. No
in-cell Metal3 comes near the template's supply columns (x < 4.84 or x > 75.16).
"""
from asdrvck import tech

IR_N = dict(model="sg13_hv_nmos", w=5.0, l=1.0, nf=2)      # MNR, MN1: 10 / 1.0
CS_P = dict(model="sg13_hv_pmos", w=3.43, l=0.50, nf=2)    # MPD, MP2: 6.86 / 0.50 = MCS / 35
SK_N = dict(model="sg13_hv_nmos", w=1.55, l=0.80, nf=2)    # MND: 3.1 / 0.80 (MSK 120 / 0.80 / 38.7)

VBN_SLOT, VBP_SLOT = 1, 3          # the slots lvds_tx uses
X_IR, X_P, X_N = 20.0, 32.0, 56.0  # columns: IREF diode, VBP column, VBN column

LINE = 0.30                        # Metal3 drain lines
GW = 0.50                          # Metal2 gate wires
VEC = tech.rule("Vn_c1")      # via endcap enclosure


def drain_via(c, dev):
    """Via2 column on the middle (drain) strip; returns its x."""
    s = dev.strips["D"][0]
    c.via_column("Via2", s.center().x, s.bottom + VEC, s.top - VEC)
    return s.center().x


def diode(c, dev):
    """Drain (middle strip) to gate: Metal2 bridge from the strip up to the top gate bar."""
    s = dev.strips["D"][0]
    g = dev.gates[0]
    c.rect("Metal2", s.center().x - 0.1, s.top - 0.2, s.center().x + 0.1, g.bottom + 0.1)


def bulk(c, dev, side):
    r = dev.ring
    y = r.center().y
    x1 = r.left - 2.5 if side == "left" else r.right
    c.via_stack("Metal1", "Metal4", x1, y - 1.5, x1 + 2.5, y + 1.5)


def define(c):
    c.rails()
    yn = sum(c.rail_band("VSSIO", "Metal4", 1)) / 2            # NMOS row, middle VSSIO band
    yp = sum(c.rail_band("VDDIO", "Metal4", 0)) / 2            # PMOS row, lower VDDIO band
    H = c.t.HEIGHT

    ss = dict(s="VSSIO", b="VSSIO", outer="S")
    sp = dict(s="VDDIO", b="VDDIO", outer="S")
    mnr = c.mos("NR", at=(X_IR, yn), d="IREF", g="IREF", **ss, **IR_N)
    mn1 = c.mos("N1", at=(X_P, yn), d="VBP", g="IREF", **ss, **IR_N)
    mnd = c.mos("ND", at=(X_N, yn), d="VBN", g="VBN", **ss, **SK_N)
    mpd = c.mos("PD", at=(X_P, yp), d="VBP", g="VBP", **sp, **CS_P)
    mp2 = c.mos("P2", at=(X_N, yp), d="VBN", g="VBP", **sp, **CS_P)

    for d in (mnr, mn1, mnd, mpd, mp2):
        c.supply_strips(d, "S")
    bulk(c, mnr, "left")
    bulk(c, mn1, "right")
    bulk(c, mnd, "right")
    bulk(c, mpd, "left")
    bulk(c, mp2, "right")

    # ---- IREF: MNR diode, gates MNR-MN1 along the top gate bars, Metal2 up to the core-edge pin
    diode(c, mnr)
    g = mnr.gates[0]
    c.rect("Metal2", g.left, g.bottom, mn1.gates[0].right, g.top)
    pin = c.edge_pin("IREF", X_IR, 1.0, direction="INPUT")
    c.rect("Metal2", pin.left, g.bottom, pin.right, pin.top)

    # ---- VBP: MN1 drain -> Metal3 -> MPD drain; MPD diode; MPD-MP2 gates; up to bias slot 3
    x = drain_via(c, mn1)
    drain_via(c, mpd)
    c.rect("Metal3", x - LINE / 2, mn1.strips["D"][0].bottom, x + LINE / 2, mpd.strips["D"][0].top)
    diode(c, mpd)
    g = mpd.gates[0]
    c.rect("Metal2", g.left, g.bottom, mp2.gates[0].right, g.top)
    sb = c.bias("VBP", VBP_SLOT, drops=[X_P])
    c.rect("Metal2", X_P - GW / 2, g.bottom, X_P + GW / 2, sb.bottom + 0.5)

    # ---- VBN: MP2 drain -> Metal3 -> MND drain; MND diode; bias slot 1 dropped onto the Metal3 line
    x = drain_via(c, mnd)
    drain_via(c, mp2)
    c.rect("Metal3", x - LINE / 2, mnd.strips["D"][0].bottom, x + LINE / 2, mp2.strips["D"][0].top)
    diode(c, mnd)
    c.bias("VBN", VBN_SLOT, drops=[x])
