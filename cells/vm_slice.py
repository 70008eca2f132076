"""vm_slice: output device slice of the transimpedance voltage-mode line driver, 3.3 V.

Paper (shared/seeds/000_6409ff71bce2458b.txt, implementation section): output PMOS 300 um / 0.35 um and NMOS
150 um / 0.35 um in a 0.13 um process with thick-oxide devices. Resized for the kit's thick-oxide devices: the
widths are kept and the lengths go to the kit's hv minimum (sg13_hv_pmos 0.40 um, sg13_hv_nmos 0.45 um,
shared/notes/toolchain.md), so the slice is slightly weaker than the paper's per um of width; the error-amplifier
loop (eq. 8) sets the output impedance, not the raw device resistance.

Fingers of 20 um (PMOS 15 x 20 um) and 18.75 um (NMOS 8 x 18.75 um) make the Metal3 source/drain straps ~9 um
tall: 2 mA/um (tech LEF DCCURRENTDENSITY) x 9 um > 16.5 mA, the driver's maximum current VDD/(4 Z0) (paper).
PMOS source on the VDDIO straps, NMOS source on VSSIO; gates GP, GN and the output OUT on Metal2 core-side pins.

Compensation (issue 11): the driver loop (vm_ea / vm_ea_p -> MN / MP -> OUT -> R -> VA) oscillated with no load
(phase margin < 0: the output stage alone has a gain gm r_o ~ 35 unloaded). Each output transistor gets a Miller
capacitor from OUT to its gate with a series nulling resistor (pole splitting; the resistor moves the
right-half-plane zero gm/C_C into the left half plane, R_Z > 1/gm):
    CN1, CN2  cap_cmim 20 x 24 um each (1.44 pF + edges, 1.5 fF/um^2 kit value)  OUT (Metal5 plate) -> ZN (TopMetal1)
    RZN       rppd w 1 l 2 (about 590 ohm: 260 ohm/sq + 2 x 35 ohm um heads, toolchain note)   ZN -> GN
    CP1, CP2  cap_cmim 25 x 24 um each (1.80 pF), RZP the same, between OUT, ZP and GP.
Chosen from sim/vm_loop_stb.spice with ideal C / R swept (tt, schematic): C_C 2.17 pF with R_Z 500 / 750 / 1000 ohm
gave a minimum phase margin over the loops and loads of 70 / 73 / 52 deg, 1 pF / 600 ohm 40 deg; R_Z ~ 600 ohm sits
between 500 and 750 with room for the rppd spread. That first choice (2 x 30 x 24 um = 2.16 pF on both gates) closed
the lane's eye at 125 Mb/s (issue 6 a; schematic, tt: height -0.20 V): a large-signal limit, not the ~200 MHz
crossover: the output slewed at ~0.05 V/ns, the error amplifier's available current (~0.2 mA: I_B minus what the
mirror diode M5 takes at high output current) into C_C. Smaller C_C, schematic eye at 125 / 100 Mb/s and the P-loop
phase margin with the open load (the worst case) on Magic R+C (sim/vm_loop.py magic_rc, tt): 1.08 pF both 0.83 V /
0.67 UI at 125 Mb/s but PM(P, open) 43.5 deg already on the schematic; 1.44 pF both 0.35 V / 0.37 UI at 125, 0.77 V /
0.64 UI at 100 Mb/s, PM(P, open) 40.5 deg extracted; 1.44 N / 2.16 P 0.38 V / 0.40 UI at 100 Mb/s, 56.5 deg; chosen
1.44 pF on GN and 1.80 pF on GP: 0.55 V / 0.51 UI at 100 Mb/s (schematic), PM(P, open) 49.3 deg extracted (the N
loop keeps more margin, 57.7 deg at 1.44 pF). The MIM sits between Metal5 and TopMetal1, where the template
runs the supply straps: the Metal5 and TopMetal1 straps of the two free bands (VSSIO y 7-32.5 under MN, VDDIO
y 66-91.5 between MN and MP) are opened between x = 6 and 74 for the plates; Metal4 and TopMetal2 still run the full
width and the strap ends (with their stitch vias) still meet the neighbouring cells. The plates leave through the
band gaps below them (y 1.5-5, y 61.6-64.4) on via stacks down to Metal2.
"""
from klayout import db as kdb

from asdrvck import tech

PMOS = dict(model="sg13_hv_pmos", w=20.0, l=0.40, nf=15)      # 300 um total
NMOS = dict(model="sg13_hv_nmos", w=18.75, l=0.45, nf=8)      # 150 um total
CMIM_N = dict(model="cap_cmim", w=20.0, l=24.0)                # two per gate: 2 x 0.72 pF (issue 6 a)
CMIM_P = dict(model="cap_cmim", w=25.0, l=24.0)                # two per gate: 2 x 0.90 pF
CMIM_PER_GATE = 2
RZ = dict(model="rppd", w=1.0, l=2.0)                          # nulling resistor, ~590 ohm
HOLE_X = (6.0, 74.0)                                           # Metal5 / TopMetal1 strap opening
CAP_X = (23.9, 56.1)                                           # centres of the two MIMs of a gate


def open_straps(c, y1, y2):
    """Remove the Metal5 / TopMetal1 supply straps (and the Via4 / TopVia1 / TopVia2 stitches) between HOLE_X in
    the band y1..y2, and split their LEF pin boxes to match."""
    hole = kdb.Region(kdb.DBox(HOLE_X[0], y1, HOLE_X[1], y2).to_itype(c.layout.dbu))
    for layer in ("Metal5", "TopMetal1", "Via4", "TopVia1", "TopVia2"):
        shapes = c.top.shapes(c.li(layer))
        r = kdb.Region(shapes)
        if layer != "Metal5" and layer != "TopMetal1":
            r = r.outside(hole)
        else:
            r = r - hole
        shapes.clear()
        shapes.insert(r)
    pins = []
    for net, layer, box, direction, use in c.pins:
        if layer in ("Metal5", "TopMetal1") and box.bottom <= y1 and box.top >= y2 and box.left < HOLE_X[0]:
            pins.append((net, layer, kdb.DBox(box.left, box.bottom, HOLE_X[0], box.top), direction, use))
            pins.append((net, layer, kdb.DBox(HOLE_X[1], box.bottom, box.right, box.top), direction, use))
        else:
            pins.append((net, layer, box, direction, use))
    c.pins[:] = pins


def miller(c, tag, gate, yc, ystack, out_x):
    """Two MIMs centred at y = yc (OUT on the Metal5 plate, Z on TopMetal1), the Metal5 plate down to an OUT stack
    at out_x, the TopMetal1 plate down to a Z stack at x 12-16; both stacks span ystack and end on Metal2.
    Returns the Z stack box."""
    assert len(CAP_X) == CMIM_PER_GATE
    cmim = CMIM_N if tag == "N" else CMIM_P
    caps = [c.cap(f"C{tag}{i + 1}", at=(x, yc), p=f"Z{tag}", n="OUT", **cmim) for i, x in enumerate(CAP_X)]
    m5 = [d.strips["N"][0] for d in caps]
    c.rect("Metal5", m5[0].left, m5[0].bottom, m5[1].right, m5[0].top)          # one OUT plate
    tm1 = caps[0].strips["P"][0]
    c.rect("TopMetal1", tm1.right, yc - 2.0, caps[1].strips["P"][0].left, yc + 2.0)     # top plates joined
    ya, yb = ystack
    edge = m5[0].bottom if yb < yc else m5[0].top
    c.rect("Metal5", out_x[0], min(ya, edge), out_x[1], max(yb, edge))
    c.via_stack("Metal2", "Metal5", out_x[0], ya, out_x[1], yb)
    zedge = tm1.bottom if yb < yc else tm1.top
    c.rect("TopMetal1", 12.0, min(ya, zedge), 16.0, max(yb, zedge))
    return c.via_stack("Metal2", "TopMetal1", 12.0, ya, 16.0, yb)


def define(c):
    W = c.t.WIDTH
    c.rails()
    # ---- Miller compensation (see the docstring): MIMs in the two free strap bands, nulling resistors beside
    yb_n = sum(c.rail_band("VSSIO", "Metal4", 0)) / 2            # 19.75: bottom VSSIO band, C_N
    yb_p = sum(c.rail_band("VDDIO", "Metal4", 0)) / 2            # 78.75: lower VDDIO band, C_P
    for band in (c.rail_band("VSSIO", "Metal4", 0), c.rail_band("VDDIO", "Metal4", 0)):
        open_straps(c, *band)
    out_x = (W - 24.25, W - 15.75)                               # under the OUT trunk
    zn = miller(c, "N", "GN", yb_n, (1.5, 5.0), out_x)
    gap = (c.rail_band("VSSIO", "Metal4", 1)[1], c.rail_band("VDDIO", "Metal4", 0)[0])   # 60 .. 66
    tm1_sp = tech.rule("TM1_b")                                  # TopMetal1 spacing to the straps
    zp = miller(c, "P", "GP", yb_p, (gap[0] + tm1_sp, gap[1] - tm1_sp), out_x)
    # nulling resistors: rppd on VSSIO ground (guard ring tied up into the VSSIO Metal4 strap overhead)
    rn = c.res("RZN", at=(14.0, yb_n), p="GN", n="ZN", b="VSSIO", **RZ)
    yv = sum(c.rail_band("VSSIO", "Metal4", 2)) / 2               # 130: the VSSIO band above MP
    rp = c.res("RZP", at=(14.0, yv), p="GP", n="ZP", b="VSSIO", **RZ)
    for r in (rn, rp):
        y = r.ring.center().y
        c.via_stack("Metal1", "Metal4", r.ring.left - 2.5, y - 1.5, r.ring.left, y + 1.5)
    # Z: Metal2 from the stack up to the resistor's bottom head
    for z, r in ((zn, rn), (zp, rp)):
        h = r.strips["N"][0]
        c.rect("Metal2", 13.5, z.top - 0.5, 14.5, h.top)
    # RZN top head -> GN wire (x 26.86..27.86, starts at y 56.7 on MN's gate bar)
    h = rn.strips["P"][0]
    c.rect("Metal2", 13.5, h.bottom, 14.5, yb_n + 6.0)
    c.rect("Metal2", 13.5, yb_n + 5.0, 27.86, yb_n + 6.0)
    c.rect("Metal2", 26.86, yb_n + 5.0, 27.86, 57.2)
    # RZP top head -> Metal3 over to the GP wire (x 39.5..40.5 above MP)
    h = rp.strips["P"][0]
    ym = 136.5
    c.rect("Metal2", 13.5, h.bottom, 14.5, ym + 0.5)
    bar = c.rect("Metal3", 13.5, ym - 0.5, 40.5, ym + 0.5)
    c.cuts("Via2", bar & kdb.DBox(13.5, ym - 0.5, 14.5, ym + 0.5))
    c.cuts("Via2", bar & kdb.DBox(39.5, ym - 0.5, 40.5, ym + 0.5))
    yp = sum(c.rail_band("VDDIO", "Metal4", 1)) / 2             # PMOS in the upper VDDIO band
    yn = sum(c.rail_band("VSSIO", "Metal4", 1)) / 2             # NMOS in the middle VSSIO band
    mp = c.mos("P", at=(W / 2, yp), d="OUT", g="GP", s="VDDIO", b="VDDIO", **PMOS)
    mn = c.mos("N", at=(W / 2, yn), d="OUT", g="GN", s="VSSIO", b="VSSIO", **NMOS)

    out_x1, out_x2 = W - 24.25, W - 15.75                        # OUT trunk, Metal2, 8.5 um (17 mA >= 16.5 mA; asdrvck density)
    for dev, src_up in ((mp, True), (mn, False)):
        lo, hi = dev.strips["S"][0].bottom, dev.strips["S"][0].top
        mid = (lo + hi) / 2
        s_y, d_y = ((mid + 0.5, hi), (lo, mid - 0.5)) if src_up else ((lo, mid - 0.5), (mid + 0.5, hi))
        s_bar = c.strap(dev, "S", *s_y)
        c.cuts("Via3", s_bar)                                    # source straight up into the supply strap
        d_bar = c.strap(dev, "D", *d_y, x2=out_x2)
        c.rect("Metal2", out_x1, d_bar.bottom, out_x2, d_bar.top)
        c.cuts("Via2", c.rect("Metal2", out_x1, d_bar.bottom, out_x2, d_bar.top) & d_bar)
        # bulk: the generator's guard ring to the supply strap through a stack beside it
        x2 = dev.ring.left
        c.via_stack("Metal1", "Metal4", x2 - 2.5, mid - 1.5, x2, mid + 1.5)

    pin = c.edge_pin("OUT", (out_x1 + out_x2) / 2, out_x2 - out_x1)
    c.rect("Metal2", pin.left, 1.5, pin.right, pin.top)          # down to the C_N plate stack

    # PMOS gate: up from its top gate bar to the core edge
    g = mp.gates[0]
    pin = c.edge_pin("GP", g.center().x, 1.0)
    c.rect("Metal2", pin.left, g.bottom, pin.right, pin.top)
    # NMOS gate: left along its top gate bar, then up beside the PMOS
    g = mn.gates[0]
    pin = c.edge_pin("GN", mp.ring.left - 6.0, 1.0)
    c.rect("Metal2", pin.left, g.bottom, g.right, g.bottom + 0.5)
    c.rect("Metal2", pin.left, g.bottom, pin.right, pin.top)
